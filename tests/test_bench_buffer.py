import pytest

from bench_control import control_section, refused, run

CASE = "buffer/follower.sp"


def buffer(tmp_path, params=None, edits=()):
    return run(tmp_path, CASE, control_section("buffer_dc.sp"), params, edits)


def test_straight_follower(tmp_path):
    result = buffer(tmp_path)
    assert result.returncode == 0, result.stderr
    # out = 1.2 + 0.95*(in - 0.3), highest at in = 0.575 V
    assert result.figures["gain_min"] == pytest.approx(0.95, abs=1e-4)
    assert result.figures["cs_vsd_min_v"] == pytest.approx(1.8 - 1.46125, abs=1e-4)


@pytest.mark.parametrize("bend", [0.4, -0.4])
def test_lowest_gain_at_either_end(tmp_path, bend):
    # gain = 0.95 + 2*bend*(in - 0.3) falls to 0.73 at one end of 0.025 V to 0.575 V
    result = buffer(tmp_path, {"bend": bend})
    assert result.figures["gain_min"] == pytest.approx(0.73, abs=0.005)
    top = 1.2 + 0.95 * 0.275 + bend * 0.275**2
    assert result.figures["cs_vsd_min_v"] == pytest.approx(1.8 - top, abs=1e-4)


def test_highest_output_inside_the_range(tmp_path):
    result = buffer(tmp_path, {"gain": 0, "bend": -2})
    assert result.figures["cs_vsd_min_v"] == pytest.approx(0.6, abs=1e-4)
    assert result.figures["gain_min"] == pytest.approx(-1.1, abs=0.005)


def test_unbiased_operating_point(tmp_path):
    result = buffer(tmp_path, {"bias": 0.1})
    assert refused(result, "gain_min") and refused(result, "cs_vsd_min_v")


def test_missing_output(tmp_path):
    result = buffer(tmp_path, edits=[("bout out 0", "bout out_absent 0"), ("rout out 0", "rout out_absent 0")])
    assert refused(result, "gain_min") and refused(result, "cs_vsd_min_v")


def test_missing_input_source(tmp_path):
    result = buffer(tmp_path, edits=[("vin in 0", "vinput in 0")])
    assert refused(result, "gain_min") and refused(result, "cs_vsd_min_v")
