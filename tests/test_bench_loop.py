import pytest

from bench_control import marked_block, run

CASE = "loop/conduction.sp"
SWITCHES = ("fb_p", "fb_n", "ch1_p", "ch1_n")


def conduction(tmp_path, params=None, edits=()):
    return run(tmp_path, CASE, marked_block("loop.sp", "conduction"), params, edits)


def passed(result):
    assert result.simulated, result.stdout + result.stderr
    return result.returncode == 0 and result.figures.get("conducting") == 1


def test_conducting_switches(tmp_path):
    result = conduction(tmp_path)
    assert passed(result), result.stdout
    assert "xmch1_n: overdrive 0.3" in result.stdout


@pytest.mark.parametrize("switch", SWITCHES)
def test_overdrive_threshold_of_each_switch(tmp_path, switch):
    assert passed(conduction(tmp_path, {switch: 0.11}))
    assert not passed(conduction(tmp_path, {switch: 0.09}))


@pytest.mark.parametrize("node", ["vop", "von"])
def test_output_drift_threshold(tmp_path, node):
    assert passed(conduction(tmp_path, {node: 0.015}))
    assert passed(conduction(tmp_path, {node: -0.015}))
    assert not passed(conduction(tmp_path, {node: 0.025}))
    assert not passed(conduction(tmp_path, {node: -0.025}))


def test_missing_output_node(tmp_path):
    assert not passed(conduction(tmp_path, edits=[("vvop vop vss", "vvop vop_absent vss")]))


@pytest.mark.parametrize("switch", ["xmfb_p", "xmch1_n"])
def test_missing_switch(tmp_path, switch):
    assert not passed(conduction(tmp_path, edits=[(f"{switch} vss", f"{switch}_absent vss")]))
