import pytest

from bench_control import marked_block, refused, run

SWITCHES = ("fb_p", "fb_n", "ch1_p", "ch1_n")


def conduction(tmp_path, params=None, edits=()):
    return run(tmp_path, "loop/conduction.sp", marked_block("loop.sp", "conduction"), params, edits)


def worst(tmp_path, params=None, edits=()):
    return run(tmp_path, "loop/worst.sp", marked_block("loop.sp", "worst"), params, edits)


def passed(result):
    assert result.simulated, result.stdout + result.stderr
    return result.returncode == 0 and result.figures.get("conducting") == 1


def test_conducting_switches(tmp_path):
    result = conduction(tmp_path)
    assert passed(result), result.stdout
    assert "xmch1_n: overdrive 0.3" in result.stdout
    assert result.figures["held_vop"] == pytest.approx(0.86, abs=1e-6)


@pytest.mark.parametrize("switch", SWITCHES)
def test_overdrive_threshold_of_each_switch(tmp_path, switch):
    assert passed(conduction(tmp_path, {switch: 0.11}))
    assert not passed(conduction(tmp_path, {switch: 0.09}))


@pytest.mark.parametrize("switch", ["xmfb_p", "xmch1_n"])
def test_missing_switch(tmp_path, switch):
    assert not passed(conduction(tmp_path, edits=[(f"{switch} vss", f"{switch}_absent vss")]))


def test_missing_output_node(tmp_path):
    assert not passed(conduction(tmp_path, edits=[("vvop vop vss", "vvop vop_absent vss")]))


def test_worst_level(tmp_path):
    figures = worst(tmp_path).figures
    assert figures["pm_deg"] == pytest.approx(83, abs=1e-9)
    assert figures["cm_pm_deg"] == pytest.approx(72, abs=1e-9)
    assert figures["ugf_mhz"] == 140


@pytest.mark.parametrize("params", [
    {"pm1": 61, "pm2": 80, "pm3": 70, "cm1": 75, "cm2": 70, "cm3": 58},
    {"pm1": 70, "pm2": 80, "pm3": 61, "cm1": 58, "cm2": 70, "cm3": 75},
    {"pm1": 80, "pm2": 61, "pm3": 70, "cm1": 70, "cm2": 58, "cm3": 75},
])
def test_worst_level_in_any_place(tmp_path, params):
    figures = worst(tmp_path, params).figures
    assert figures["pm_deg"] == pytest.approx(61, abs=1e-9)
    assert figures["cm_pm_deg"] == pytest.approx(58, abs=1e-9)


@pytest.mark.parametrize("params", [{"vop3": 0.9}, {"vop1": 1.12, "vop3": 0.58}])
def test_levels_that_did_not_reach_the_copy(tmp_path, params):
    result = worst(tmp_path, params)
    assert refused(result, "pm_deg") and refused(result, "cm_pm_deg")


def test_missing_level(tmp_path):
    result = worst(tmp_path, edits=[('set pm_2 = "$&pm2"\n', "")])
    assert refused(result, "pm_deg")
