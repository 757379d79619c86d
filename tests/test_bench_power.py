import pytest

from bench_control import control_section, refused, run

CASE = "power/supplies.sp"
FIGURES = ("power_mw", "vdda_mw", "vddd_mw")


def power(tmp_path, params=None, edits=()):
    return run(tmp_path, CASE, control_section("power.sp"), params, edits)


@pytest.mark.parametrize("params, vdda_mw, vddd_mw", [
    ({}, 3.6, 3.6),
    ({"burst_dda": "4m", "burst_ddd": 0}, 5.4, 1.8),
])
def test_power_of_known_currents(tmp_path, params, vdda_mw, vddd_mw):
    # 2 mA and 1 mA at 1.8 V, and a 4 mA burst for 50 ns of the 200 ns window adds 1.8 mW;
    # the 10 mA bursts before the window do not count
    result = power(tmp_path, params)
    assert result.returncode == 0, result.stderr
    assert result.figures["vdda_mw"] == pytest.approx(vdda_mw, rel=1e-3)
    assert result.figures["vddd_mw"] == pytest.approx(vddd_mw, rel=1e-3)
    assert result.figures["power_mw"] == pytest.approx(vdda_mw + vddd_mw, rel=1e-3)


@pytest.mark.parametrize("start, extra", [("-40n", 0.36), ("190n", 0.36), ("-52n", 0.0), ("210n", 0.0)])
def test_burst_at_the_window_edges(tmp_path, start, extra):
    # a burst that overlaps the window by 10 ns adds a fifth of its 1.8 mW, and none when it lies outside
    result = power(tmp_path, {"start_ddd": start})
    assert result.figures["vddd_mw"] == pytest.approx(1.8 + extra, rel=1e-3)


def test_window_past_the_run(tmp_path):
    # 10 ns later the window ends at 265 ns, after the run's end at 260 ns
    result = power(tmp_path, {"tp0": "15.05n"})
    assert all(refused(result, name) for name in FIGURES)


def test_channel_that_never_turns(tmp_path):
    result = power(tmp_path, edits=[("vph3 ph3 vss", "vph3 ph3_absent vss")])
    assert all(refused(result, name) for name in FIGURES)


def test_missing_supply_current(tmp_path):
    result = power(tmp_path, edits=[("vddd vddd 0 1.8", "vddd_other vddd 0 1.8")])
    assert all(refused(result, name) for name in FIGURES)


def test_unbiased_operating_point(tmp_path):
    assert all(refused(power(tmp_path, {"bias": 1.5}), name) for name in FIGURES)


def test_phase_high_at_the_operating_point(tmp_path):
    assert all(refused(power(tmp_path, {"ph1_start": 0.9}), name) for name in FIGURES)


def test_failed_operating_point(tmp_path):
    assert all(refused(power(tmp_path, {"nodc": 1}), name) for name in FIGURES)
