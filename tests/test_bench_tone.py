import pytest

from bench_control import control_section, refused, run

CASE = "tone/record.sp"
GAPS = ("gap_out_dev_max_v", "gap_node_min_v")
FIGURES = GAPS + ("held_drift_max_mv", "ch_charge_fc")


def tone(tmp_path, params=None, edits=()):
    return run(tmp_path, CASE, control_section("tone.sp"), params, edits)


def record(tmp_path):
    lines = (tmp_path / "tone_record.txt").read_text().splitlines()
    assert lines[0].startswith("#")
    return [float(line) for line in lines[1:]]


def test_record_of_known_samples(tmp_path):
    # each channel holds -0.4 V and +0.4 V in turn for two of its periods, with 1 mV of tail
    result = tone(tmp_path)
    assert result.returncode == 0, result.stderr
    expected = [(-0.4 if k % 4 < 2 else 0.4) + 1e-3 for k in range(64)]
    assert record(tmp_path) == pytest.approx(expected, abs=1e-6)


def refused_all(tmp_path, result):
    return all(refused(result, name) for name in FIGURES) and not (tmp_path / "tone_record.txt").exists()


def test_last_sample_past_the_run(tmp_path):
    # 20 ns later the 64th reading falls at 1782.8 ns, after the run's end at 1780 ns
    assert refused_all(tmp_path, tone(tmp_path, {"tp0": "25.05n"}))


def test_channel_that_never_turns(tmp_path):
    assert refused_all(tmp_path, tone(tmp_path, edits=[("vph3 ph3 0", "vph3 ph3_absent 0")]))


def test_failed_operating_point(tmp_path):
    assert refused_all(tmp_path, tone(tmp_path, {"nodc": 1}))


def test_phase_high_at_the_operating_point(tmp_path):
    assert refused_all(tmp_path, tone(tmp_path, {"ph1_start": 0.9}))


def test_quiet_gaps_and_holds(tmp_path):
    # outside the gaps the outputs swing 300 mV off vcmo and xp dips to -0.2 V, and each held
    # sample moves by 1 mV between its gate falling and the 2 ns mark: none of it counts
    result = tone(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.figures["gap_out_dev_max_v"] == pytest.approx(0.05, abs=1e-4)
    assert result.figures["gap_node_min_v"] == pytest.approx(0.3, abs=1e-4)
    assert result.figures["held_drift_max_mv"] == pytest.approx(0.0, abs=1e-4)
    # the 1 mV tail lands on channel 1's 1 pF within 2 ns of its switch opening
    assert result.figures["ch_charge_fc"] == pytest.approx(1.0, abs=1e-4)


@pytest.mark.parametrize("params", [
    {"dev_p": 0.12, "dev_n": 0.15, "low_vop": 0.1, "low_topn": -0.03, "step1": "0.15m", "step2": "-0.1m"},
    {"dev_p": 0.15, "dev_n": 0.12, "low_vop": -0.03, "low_topn": 0.1, "step1": "0.1m", "step2": "-0.15m"},
])
def test_worst_gap_and_hold_in_either_place(tmp_path, params):
    figures = tone(tmp_path, params).figures
    assert figures["gap_out_dev_max_v"] == pytest.approx(0.15, abs=1e-4)
    assert figures["gap_node_min_v"] == pytest.approx(-0.03, abs=1e-4)
    assert figures["held_drift_max_mv"] == pytest.approx(0.15, abs=1e-4)


@pytest.mark.parametrize("step", ["0.15m", "-0.15m"])
def test_held_step_of_either_sign(tmp_path, step):
    assert tone(tmp_path, {"step1": step}).figures["held_drift_max_mv"] == pytest.approx(0.15, abs=1e-4)


def test_first_and_last_gap_of_the_record(tmp_path):
    figures = tone(tmp_path, {"dev_p": 0.11, "gap_p": 0, "low_topn": 0.2, "gap_topn": 63}).figures
    assert figures["gap_out_dev_max_v"] == pytest.approx(0.11, abs=1e-4)
    assert figures["gap_node_min_v"] == pytest.approx(0.2, abs=1e-4)


def test_gap_before_the_record_is_left_out(tmp_path):
    figures = tone(tmp_path, {"dev_p": 0.11, "gap_p": -1, "low_topn": 0.2, "gap_topn": -2}).figures
    assert figures["gap_out_dev_max_v"] == pytest.approx(0.05, abs=1e-4)
    assert figures["gap_node_min_v"] == pytest.approx(0.3, abs=1e-4)


def test_hold_that_does_not_end(tmp_path):
    result = tone(tmp_path, {"stuck_ph2": 30})
    assert all(refused(result, name) for name in GAPS)
    assert result.figures["held_drift_max_mv"] == pytest.approx(0.0, abs=1e-4)


def test_late_sampling_edge(tmp_path):
    result = tone(tmp_path, {"late_ph1": 41})
    assert all(refused(result, name) for name in GAPS)


@pytest.mark.parametrize("hold", [0, 7, 31])
def test_channel_gate_that_stays_on(tmp_path, hold):
    result = tone(tmp_path, {"stuck_gate": hold})
    assert refused(result, "held_drift_max_mv")
    assert result.figures["gap_out_dev_max_v"] == pytest.approx(0.05, abs=1e-4)


def test_missing_vcmo(tmp_path):
    result = tone(tmp_path, edits=[("vvcmo vcmo vss", "vvcmo vcmo_absent vss")])
    assert all(refused(result, name) for name in GAPS)


def test_missing_hold_node(tmp_path):
    result = tone(tmp_path, {"low_topn": -0.03}, edits=[("xtopn topn t1", "xtopn topn_absent t1")])
    assert refused(result, "gap_node_min_v")


def test_missing_channel_gate(tmp_path):
    result = tone(tmp_path, edits=[("vgch2_p gch2_p vss", "vgch2_p gch2_p_absent vss")])
    assert refused(result, "held_drift_max_mv")


def test_missing_channel_output(tmp_path):
    result = tone(tmp_path, edits=[("xchannel2 out2p out2n", "xchannel2 out2p_absent out2n")])
    assert refused_all(tmp_path, result)


def test_unbiased_operating_point(tmp_path):
    assert refused_all(tmp_path, tone(tmp_path, {"bias": 1.5}))
