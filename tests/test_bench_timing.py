import pytest

from bench_control import control_section, refused, run

CASE = "timing/edges.sp"
LEADS = ("ph1e_lead_ps", "ch_lead_ps", "ph1e_release_lead_ps", "ch_release_lead_ps", "clock_lead_ps")
STRESS = ("vgs_max_v", "vds_max_v", "switch_vgd_max_v")
FIGURES = LEADS + STRESS + ("power_mw",)


def timing(tmp_path, params=None, edits=()):
    return run(tmp_path, CASE, control_section("switches_timing.sp"), params, edits)


def test_leads_of_known_edges(tmp_path):
    result = timing(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = result.figures
    # eq falls at 36.4 ns, the S_in gates at 36.65 ns and 36.7 ns, on1_b rises at 36.8 ns
    assert figures["ph1e_lead_ps"] == pytest.approx(250, abs=0.5)
    assert figures["ph1e_release_lead_ps"] == pytest.approx(400, abs=0.5)
    # S_fb against the channel gate: 24.0 - 23.7 ns and 49.0 - 48.75 ns
    assert figures["ch_lead_ps"] == pytest.approx(250, abs=0.5)
    # plates release 400, 480, 500 and 350 ps after their channel gates
    assert figures["ch_release_lead_ps"] == pytest.approx(350, abs=0.5)
    # channel gates against the channel clocks: 23.7 - 23.55 ns and 48.75 - 48.55 ns
    assert figures["clock_lead_ps"] == pytest.approx(150, abs=0.5)
    # every stress term is at most 1.8 V and the far terminals at most 1.6 V; 1 mA from 1.8 V
    assert figures["vgs_max_v"] == pytest.approx(1.8, abs=1e-4)
    assert figures["vds_max_v"] == pytest.approx(1.8, abs=1e-4)
    assert figures["switch_vgd_max_v"] == pytest.approx(1.6, abs=1e-4)
    assert figures["power_mw"] == pytest.approx(1.8, abs=1e-4)


def test_earliest_edge_in_either_place(tmp_path):
    params = {"t_in_p": "36.7n", "t_in_n": "36.65n", "t_fb_1": "23.95n", "t_fb_2": "49.05n",
              "t_clock_1": "23.5n", "t_clock_2": "48.6n", "t_plate_p1": "24.05n", "t_plate_n2": "49.2n"}
    figures = timing(tmp_path, params).figures
    assert figures["ph1e_lead_ps"] == pytest.approx(250, abs=0.5)
    assert figures["ch_lead_ps"] == pytest.approx(250, abs=0.5)
    assert figures["ch_release_lead_ps"] == pytest.approx(350, abs=0.5)
    assert figures["clock_lead_ps"] == pytest.approx(150, abs=0.5)


@pytest.mark.parametrize("first, last", [(1.95, 1.93), (1.93, 1.95)])
def test_gate_stress_in_either_place(tmp_path, first, last):
    figures = timing(tmp_path, {"early1": first, "early4": last}).figures
    assert figures["vgs_max_v"] == pytest.approx(1.95, abs=1e-4)
    assert figures["vds_max_v"] == pytest.approx(1.8, abs=1e-4)


@pytest.mark.parametrize("low_fb_p, low_ch2_n", [(-0.95, -0.95), (-0.85, -1.05)])
def test_channel_stress_in_either_place(tmp_path, low_fb_p, low_ch2_n):
    # mid_fb_p against vop at 1.0 V, mid_ch2_n against its bottom plate at 0.9 V
    figures = timing(tmp_path, {"low_fb_p": low_fb_p, "low_ch2_n": low_ch2_n}).figures
    assert figures["vds_max_v"] == pytest.approx(1.95, abs=1e-4)
    assert figures["vgs_max_v"] == pytest.approx(1.8, abs=1e-4)


@pytest.mark.parametrize("far_xp, far_out2n", [(1.95, 1.93), (1.93, 1.95)])
def test_far_terminal_stress_in_either_place(tmp_path, far_xp, far_out2n):
    figures = timing(tmp_path, {"far_xp": far_xp, "far_out2n": far_out2n}).figures
    assert figures["switch_vgd_max_v"] == pytest.approx(1.95, abs=1e-4)
    assert figures["vgs_max_v"] == pytest.approx(1.8, abs=1e-4)
    assert figures["vds_max_v"] == pytest.approx(1.8, abs=1e-4)


def test_power_over_the_window(tmp_path):
    # 2 mA for 10 ns of the 50 ns window, and 5 mA before the window that must be left out
    assert timing(tmp_path, {"inside": "2m"}).figures["power_mw"] == pytest.approx(1.8 * 1.4, abs=1e-3)


@pytest.mark.parametrize("high, accepted", [(1.46, True), (1.44, False)])
def test_boost_threshold(tmp_path, high, accepted):
    # gch2_n over its 0.55 V level against half the supply
    result = timing(tmp_path, {"ch2_n_high": high})
    for name in FIGURES:
        assert (name in result.figures) == accepted, name


@pytest.mark.parametrize("params", [{"top": 1.7}, {"gate_start": 0.1}])
def test_not_idle_at_start(tmp_path, params):
    result = timing(tmp_path, params)
    assert all(refused(result, name) for name in FIGURES)


def test_plate_that_never_releases(tmp_path):
    result = timing(tmp_path, {"t_plate_n2": "60n"})
    assert refused(result, "ch_release_lead_ps")
    assert result.figures["ch_lead_ps"] == pytest.approx(250, abs=0.5)


def test_equalizer_that_falls_once(tmp_path):
    result = timing(tmp_path, {"t_eq": "60n"})
    assert refused(result, "ph1e_lead_ps") and refused(result, "ph1e_release_lead_ps")


def test_missing_channel_gate(tmp_path):
    result = timing(tmp_path, edits=[("vgch2_n gch2_n", "vgch2_n gch2_n_absent")])
    assert all(refused(result, name) for name in FIGURES)


def test_missing_link_node(tmp_path):
    result = timing(tmp_path, edits=[("vmid_ch1_n mid_ch1_n", "vmid_ch1_n mid_ch1_n_absent")])
    assert all(refused(result, name) for name in FIGURES)


def test_missing_far_terminal(tmp_path):
    result = timing(tmp_path, {"far_out2n": 1.95}, edits=[("vout2p out2p", "vout2p out2p_absent")])
    assert all(refused(result, name) for name in FIGURES)
