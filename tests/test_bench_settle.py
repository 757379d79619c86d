import pytest

from bench_control import control_section, refused, run

CASE = "settle/two_copies.sp"


def settle(tmp_path, params=None, edits=()):
    return run(tmp_path, CASE, control_section("settle.sp"), params, edits)


@pytest.mark.parametrize("held_a, held_b", [(0.30, 0.28), (0.28, 0.30)])
def test_hold_error_of_known_samples(tmp_path, held_a, held_b):
    result = settle(tmp_path, {"held_a": held_a, "held_b": held_b})
    assert result.returncode == 0, result.stderr
    assert result.figures["hold_error_pct"] == pytest.approx(2.0, abs=1e-4)


@pytest.mark.parametrize("lag, accepted", [("85.0n", True), ("85.6n", False), ("83.2n", False)])
def test_channel_lag_between_copies(tmp_path, lag, accepted):
    result = settle(tmp_path, {"lag": lag})
    if accepted:
        assert result.figures["hold_error_pct"] == pytest.approx(2.0, abs=1e-4)
    else:
        assert refused(result, "hold_error_pct")


@pytest.mark.parametrize("tsample, accepted", [("113.9n", True), ("114.5n", False), ("111.2n", False)])
def test_sampling_edge_of_period_4(tmp_path, tsample, accepted):
    result = settle(tmp_path, {"tsample": tsample})
    if accepted:
        assert result.figures["hold_error_pct"] == pytest.approx(2.0, abs=1e-4)
    else:
        assert refused(result, "hold_error_pct")


def test_channel_that_never_opens_a_third_time(tmp_path):
    assert refused(settle(tmp_path, {"lag": "1u"}), "hold_error_pct")


def test_missing_sampling_phase(tmp_path):
    result = settle(tmp_path, edits=[("vpha1 pha1 0", "vpha1 pha1_absent 0")])
    assert refused(result, "hold_error_pct")


def test_missing_channel_phase_of_copy_b(tmp_path):
    result = settle(tmp_path, edits=[("vphb3 phb3 0", "vphb3 phb3_absent 0")])
    assert refused(result, "hold_error_pct")


def test_missing_held_sample(tmp_path):
    result = settle(tmp_path, edits=[("xhb b1p b1n held", "xhb b1p_absent b1n held")])
    assert refused(result, "hold_error_pct")


def test_unbiased_operating_point(tmp_path):
    assert refused(settle(tmp_path, {"bias": 1.5}), "hold_error_pct")


def test_phase_high_at_the_operating_point(tmp_path):
    assert refused(settle(tmp_path, {"phb2_start": 0.9}), "hold_error_pct")


def test_failed_operating_point(tmp_path):
    assert refused(settle(tmp_path, {"nodc": 1}), "hold_error_pct")
