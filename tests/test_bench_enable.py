import pytest

from bench_control import marked_block, refused, run

NAMES = ("enable_valid_ns", "enable_first_sample_ns", "enable_valid_samples")


def enable(tmp_path, params=None, edits=()):
    return run(tmp_path, "enable/samples.sp", marked_block("enable.sp", "enable"), params, edits)


def test_samples_that_settle(tmp_path):
    # sample 3 is 1.5 mV off, sample 4 on is within 1 mV; sample 4 is taken at 30 + 4*25 + 9.45 ns
    result = enable(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = result.figures
    assert figures["enable_valid_samples"] == 4
    assert figures["enable_valid_ns"] == pytest.approx(130 + 9.45 - 20.05, abs=0.1)
    assert figures["enable_first_sample_ns"] == pytest.approx(39.45 - 20.05, abs=0.1)
    assert figures["enable_first_error_mv"] == pytest.approx(5, abs=1e-3)


@pytest.mark.parametrize("params, first", [
    ({"e3": "0.9m"}, 3),
    ({"e3": "1.1m"}, 4),
    ({"e3": "-1.1m"}, 4),
    ({"e9": "2m"}, 10),
    ({"e9": "-2m", "e3": "0"}, 10),
    ({"e0": "0", "e1": "0", "e2": "0", "e3": "0", "e4": "0", "e5": "0"}, 0),
])
def test_last_sample_out_of_band_sets_the_start(tmp_path, params, first):
    figures = enable(tmp_path, params).figures
    assert figures["enable_valid_samples"] == first


def test_either_channel_late(tmp_path):
    # the late sample is on channel 2 in one case and on channel 1 in the other
    assert enable(tmp_path, {"e11": "3m"}).figures["enable_valid_samples"] == 12
    assert enable(tmp_path, {"e12": "3m"}).figures["enable_valid_samples"] == 13


def test_unsettled_end_is_refused(tmp_path):
    result = enable(tmp_path, {"e22": "0.5m", "e24": "-0.5m"})
    assert all(refused(result, name) for name in NAMES)


def test_enabled_start_is_refused(tmp_path):
    result = enable(tmp_path, {"vbp_start": 0.6})
    assert all(refused(result, name) for name in NAMES)


def test_missing_phase_is_refused(tmp_path):
    result = enable(tmp_path, edits=[("vph1 xdut.ph1 0", "vph1 xdut.ph1_absent 0")])
    assert all(refused(result, name) for name in NAMES)


def test_missing_output_is_refused(tmp_path):
    result = enable(tmp_path, edits=[("vout2p out2p 0", "vout2p out2p_absent 0")])
    assert all(refused(result, name) for name in NAMES)


def test_enable_that_never_rises_is_refused(tmp_path):
    result = enable(tmp_path, {"en_rise": "900n"})
    assert all(refused(result, name) for name in NAMES)
