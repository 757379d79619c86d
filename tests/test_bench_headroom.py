import re

import pytest

from bench_control import control_section, refused, run

CASE = "headroom/hold.sp"


def headroom(tmp_path, params=None, edits=()):
    return run(tmp_path, CASE, control_section("headroom.sp"), params, edits)


def worst(result):
    return re.search(r"^smallest margin at (\S+)", result.stdout, flags=re.M).group(1)


def test_margin_of_known_devices(tmp_path):
    result = headroom(tmp_path, {"m4": 0.17})
    assert result.returncode == 0, result.stderr
    assert result.figures["headroom_min_v"] == pytest.approx(0.17, abs=1e-6)
    assert worst(result) == "xopamp.xm4.msky130_fd_pr__pfet_01v8_lvt"


@pytest.mark.parametrize("first, last, device", [
    (0.12, 0.15, "xopamp.xmt.msky130_fd_pr__pfet_01v8"),
    (0.15, 0.12, "xcmfb.xmb2.msky130_fd_pr__pfet_01v8_lvt"),
])
def test_smallest_margin_in_either_place(tmp_path, first, last, device):
    result = headroom(tmp_path, {"mt": first, "mb2": last})
    assert result.figures["headroom_min_v"] == pytest.approx(0.12, abs=1e-6)
    assert worst(result) == device


def test_device_out_of_saturation(tmp_path):
    result = headroom(tmp_path, {"m5": -0.05, "m6": 0.02})
    assert result.figures["headroom_min_v"] == pytest.approx(-0.05, abs=1e-6)
    assert worst(result) == "xopamp.xm5.msky130_fd_pr__nfet_01v8_lvt"


def test_unbiased_operating_point(tmp_path):
    assert refused(headroom(tmp_path, {"bias": 1.5}), "headroom_min_v")


@pytest.mark.parametrize("apart, accepted", [(0.004, True), (0.006, False)])
def test_outputs_equalized(tmp_path, apart, accepted):
    result = headroom(tmp_path, {"apart": apart})
    assert refused(result, "headroom_min_v") != accepted


@pytest.mark.parametrize("params", [{"offp": 0.002}, {"offn": -0.002}])
def test_top_plates_off_vcmi(tmp_path, params):
    assert refused(headroom(tmp_path, params), "headroom_min_v")


def test_missing_device(tmp_path):
    result = headroom(tmp_path, {"m7": 0.1}, edits=[("xm7 vss", "xm7_absent vss")])
    assert refused(result, "headroom_min_v")


def test_renamed_device_model(tmp_path):
    result = headroom(tmp_path, edits=[("msky130_fd_pr__nfet_01v8_lvt d", "mnfet d")])
    assert refused(result, "headroom_min_v")
