import pytest

from bench_control import marked_block, refused, run

NAMES = ("aperture_ps", "aperture_spread_ps", "ch_delay_ps", "ch_fall_ps")


def interface(tmp_path, params=None, edits=()):
    return run(tmp_path, "interface/edges.sp", marked_block("enable.sp", "interface"), params, edits)


def test_known_edges(tmp_path):
    result = interface(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = result.figures
    assert figures["aperture_ps"] == pytest.approx(600, abs=2)
    assert figures["aperture_spread_ps"] == pytest.approx(0, abs=2)
    assert figures["ch_delay_ps"] == pytest.approx(500, abs=2)
    # linear over 200 ps, so 90 % to 10 % takes 160 ps
    assert figures["ch_fall_ps"] == pytest.approx(160, abs=2)


@pytest.mark.parametrize("late", ["ap8", "ap15"])
def test_one_late_period_of_the_last_eight(tmp_path, late):
    figures = interface(tmp_path, {late: "1.4n"}).figures
    assert figures["aperture_ps"] == pytest.approx(700, abs=2)
    assert figures["aperture_spread_ps"] == pytest.approx(800, abs=2)


def test_earlier_periods_are_left_out(tmp_path):
    figures = interface(tmp_path, {"ap7": "1.4n"}).figures
    assert figures["aperture_ps"] == pytest.approx(600, abs=2)


@pytest.mark.parametrize("params", [{"cd": "1n", "tf": "0.4n"}, {"cd": "0.25n", "tf": "0.1n"}])
def test_channel_delay_and_fall(tmp_path, params):
    figures = interface(tmp_path, params).figures
    assert figures["ch_delay_ps"] == pytest.approx(float(params["cd"][:-1]) * 1e3, abs=2)
    assert figures["ch_fall_ps"] == pytest.approx(0.8 * float(params["tf"][:-1]) * 1e3, abs=2)


def test_delay_past_a_clock_period(tmp_path):
    # edges are counted from the first period, so 3.3 ns is read as it is
    figures = interface(tmp_path, {"ap15": "3.3n"}).figures
    assert figures["aperture_ps"] == pytest.approx(600 + 2700 / 8, abs=2)


def test_event_that_does_not_come(tmp_path):
    result = interface(tmp_path, {"ap12": "13n"})
    assert all(refused(result, name) for name in NAMES)


@pytest.mark.parametrize("old, new", [("veq xdut.xsha.eq", "veq xdut.xsha.eq_absent"), ("vch1 ch1", "vch1 ch1_absent"), ("vclk clk", "vclk clk_absent")])
def test_missing_node(tmp_path, old, new):
    result = interface(tmp_path, edits=[(old, new)])
    assert all(refused(result, name) for name in NAMES)
