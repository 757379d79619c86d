import pytest

from bench_control import control_section, refused, run

CASE = "switches/ron.sp"
FIGURES = ("ron_in_max_ohm", "ron_pre_max_ohm", "ron_fb_max_ohm", "ron_ch_max_ohm", "ron_in_ratio",
           "ch_charge_fc", "ch_charge_span_fc")


def switches(tmp_path, params=None, edits=()):
    return run(tmp_path, CASE, control_section("switches_ron.sp"), params, edits)


def test_resistance_and_charge_of_known_switches(tmp_path):
    result = switches(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = result.figures
    # each resistance is r + slope*(level - 1) over levels of 0.55 V to 1.45 V
    assert figures["ron_in_max_ohm"] == pytest.approx(100 + 40 * 0.45, rel=1e-3)
    assert figures["ron_in_ratio"] == pytest.approx((100 + 40 * 0.45) / (90 - 40 * 0.45), rel=1e-3)
    assert figures["ron_pre_max_ohm"] == pytest.approx(85 + 20 * 0.45, rel=1e-3)
    assert figures["ron_fb_max_ohm"] == pytest.approx(160 + 30 * 0.45, rel=1e-3)
    assert figures["ron_ch_max_ohm"] == pytest.approx(200 + 50 * 0.45, rel=1e-3)
    # mid-scale charge 2 fC and -3 fC; across the range 0.9 fC on the p side and 1.8 fC on the n side
    assert figures["ch_charge_fc"] == pytest.approx(0.5, abs=1e-3)
    assert figures["ch_charge_span_fc"] == pytest.approx(1.8, abs=1e-3)


@pytest.mark.parametrize("params", [
    {"in_p": 100, "in_n": 95, "pre_p": 90, "pre_n": 80, "charge_slope_p": -1, "charge_slope_n": 2},
    {"in_p": 95, "in_n": 100, "pre_p": 80, "pre_n": 90, "charge_slope_p": 2, "charge_slope_n": -1},
])
def test_worst_side_and_level_in_either_place(tmp_path, params):
    # with a positive slope the p side peaks at the last level and the n side at the first
    figures = switches(tmp_path, params).figures
    assert figures["ron_in_max_ohm"] == pytest.approx(118, rel=1e-3)
    assert figures["ron_in_ratio"] == pytest.approx(118 / 77, rel=1e-3)
    assert figures["ron_pre_max_ohm"] == pytest.approx(99, rel=1e-3)
    assert figures["ch_charge_span_fc"] == pytest.approx(1.8, abs=1e-3)


@pytest.mark.parametrize("gate_low, accepted", [(2.55, True), (2.50, False)])
def test_gate_lift_threshold(tmp_path, gate_low, accepted):
    # the lowest gate, against the highest level of 1.45 V, must lift by 0.6 of the supply
    result = switches(tmp_path, {"gate_low": gate_low})
    for name in FIGURES:
        assert (name in result.figures) == accepted, name


def test_bootstrap_not_charged_at_start(tmp_path):
    result = switches(tmp_path, {"top": 1.6})
    assert all(refused(result, name) for name in FIGURES)


def test_missing_switch_node(tmp_path):
    result = switches(tmp_path, {"pre_p": 120},
                      edits=[("rsvp forcep svop", "rsvp forcep svop_absent"), ("xrprep svop", "xrprep svop_absent")])
    assert refused(result, "ron_pre_max_ohm")


def test_missing_charge_sense(tmp_path):
    result = switches(tmp_path, edits=[("vq1n hout1n hload1n 0", "vq1n_absent hout1n hload1n 0")])
    assert refused(result, "ch_charge_fc") and refused(result, "ch_charge_span_fc")
