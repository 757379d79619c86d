import pytest

from bench_control import control_section, refused, run

CASE = "offset/three_periods.sp"

# channel 1 holds 1, 2 and 6 mV (mean 3 mV), channel 2 holds 0.5, 1 and 1.5 mV (mean 1 mV)
CHANNEL_1 = {"first1": "1.0m", "second1": "2.0m", "third1": "6.0m"}
CHANNEL_2 = {"first2": "0.5m", "second2": "1.0m", "third2": "1.5m"}


def swapped(values):
    return {name[:-1] + ("2" if name.endswith("1") else "1"): value for name, value in values.items()}


def offset(tmp_path, params=None, edits=()):
    return run(tmp_path, CASE, control_section("offset.sp"), params, edits)


@pytest.mark.parametrize("params", [{**CHANNEL_1, **CHANNEL_2}, {**swapped(CHANNEL_1), **swapped(CHANNEL_2)}])
def test_offset_of_known_means(tmp_path, params):
    result = offset(tmp_path, params)
    assert result.returncode == 0, result.stderr
    assert result.figures["channel_offset_mv"] == pytest.approx(2.0, abs=1e-4)


def test_run_ends_before_the_last_sample(tmp_path):
    assert refused(offset(tmp_path, {"turn": "20n"}), "channel_offset_mv")


def test_channel_turn_that_never_comes(tmp_path):
    assert refused(offset(tmp_path, {"turn": "200n"}), "channel_offset_mv")


def test_missing_channel_phase(tmp_path):
    result = offset(tmp_path, edits=[("vph3 ph3 0", "vph3 ph3_absent 0")])
    assert refused(result, "channel_offset_mv")


def test_missing_channel_output(tmp_path):
    result = offset(tmp_path, edits=[("xw23 out2p i2c", "xw23 out2p_absent i2c")])
    assert refused(result, "channel_offset_mv")


def test_unbiased_operating_point(tmp_path):
    assert refused(offset(tmp_path, {"bias": 0.1}), "channel_offset_mv")


def test_phase_high_at_the_operating_point(tmp_path):
    assert refused(offset(tmp_path, {"ph4_start": 0.9}), "channel_offset_mv")


def test_failed_operating_point(tmp_path):
    assert refused(offset(tmp_path, {"nodc": 1}), "channel_offset_mv")
