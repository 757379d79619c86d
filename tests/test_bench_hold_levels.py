import pytest

from bench_control import control_section, run

CODE = control_section("hold_levels.spice")
HELD = ("held1_vop", "held2_gfb_p", "held3_botch1_n", "held3_topfb_n")


def levels(tmp_path, params=None, edits=()):
    return run(tmp_path, "hold_levels/probe.sp", CODE, params, edits)


def refused(result):
    return result.returncode != 0 and not any(name in result.figures for name in HELD)


def test_levels_become_parameters(tmp_path):
    result = levels(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = result.figures
    assert figures["held1_vop"] == pytest.approx(0.6, abs=1e-6)
    assert figures["held2_gfb_p"] == pytest.approx(0.86 + 1.7, abs=1e-6)
    assert figures["held3_botch1_n"] == pytest.approx(0.6, abs=1e-6)
    assert figures["held3_topfb_n"] == pytest.approx(0.6 + 1.7, abs=1e-6)
    assert figures["hold_inductance"] == pytest.approx(1e6)


@pytest.mark.parametrize("name", ["lift1", "lift3", "chlift"])
def test_gate_lifted_by_less_than_half_a_supply(tmp_path, name):
    assert not refused(levels(tmp_path, {name: 0.95}))
    assert refused(levels(tmp_path, {name: 0.85}))


@pytest.mark.parametrize("source", ["vvop xprobe.xfrontend.vop", "vbch1n xprobe.xfrontend.xswitches.xboot_ch1_n.bot"])
def test_missing_node(tmp_path, source):
    assert refused(levels(tmp_path, edits=[(source, source + "_absent")]))
