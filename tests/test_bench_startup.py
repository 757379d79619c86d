import pytest

from bench_control import control_section, refused, run

CASE = "startup/two_copies.sp"
FIGURES = ("enable_error_pct", "ramp_error_pct", "enable_final_error_pct", "ramp_final_error_pct",
           "enable_settle_ns", "ramp_settle_ns")


def startup(tmp_path, params=None, edits=()):
    return run(tmp_path, CASE, control_section("startup.sp"), params, edits)


def test_errors_and_settling_of_known_traces(tmp_path):
    result = startup(tmp_path, {"vcasn_en_bump": 3, "i_vbuf_en_drift": 0.4,
                                "rs_ramp_bump": 2.5, "vcmi_ramp_drift": -0.6})
    assert result.returncode == 0, result.stderr
    figures = result.figures
    assert figures["enable_error_pct"] == pytest.approx(3.0, abs=1e-3)
    assert figures["enable_final_error_pct"] == pytest.approx(0.4, abs=1e-3)
    assert figures["ramp_error_pct"] == pytest.approx(2.5, abs=1e-3)
    assert figures["ramp_final_error_pct"] == pytest.approx(0.6, abs=1e-3)
    # every trace reaches its operating point 400 ns after enable and 300 ns after the ramp
    assert figures["enable_settle_ns"] == pytest.approx(400, abs=1e-6)
    assert figures["ramp_settle_ns"] == pytest.approx(300, abs=1e-6)


@pytest.mark.parametrize("first, last", [("rs", "i_vbuf"), ("i_vbuf", "rs")])
def test_worst_trace_in_either_place(tmp_path, first, last):
    params = {f"{first}_en_bump": 3, f"{last}_en_bump": 2, f"{first}_en_jump": "1.2u",
              f"{last}_ramp_jump": "10.8u", f"{first}_ramp_drift": 0.7, f"{last}_ramp_drift": -0.9}
    figures = startup(tmp_path, params).figures
    assert figures["enable_error_pct"] == pytest.approx(3.0, abs=1e-3)
    assert figures["enable_settle_ns"] == pytest.approx(700, abs=1e-6)
    assert figures["ramp_settle_ns"] == pytest.approx(800, abs=1e-6)
    assert figures["ramp_final_error_pct"] == pytest.approx(0.9, abs=1e-3)


def test_error_before_the_window_is_left_out(tmp_path):
    # a trace that reaches its operating point 0.9 us after enable is inside 5 % only from then on
    figures = startup(tmp_path, {"vcasn_en_jump": "1.4u"}).figures
    assert figures["enable_settle_ns"] == pytest.approx(900, abs=1e-6)
    assert figures["enable_error_pct"] == pytest.approx(0.0, abs=1e-3)


def test_run_that_starts_enabled(tmp_path):
    result = startup(tmp_path, {"en_start": 1.0})
    assert all(refused(result, name) for name in FIGURES)


def test_unbiased_operating_point(tmp_path):
    result = startup(tmp_path, {"rs_op": 0.02})
    assert all(refused(result, name) for name in FIGURES)


def test_missing_node_of_one_copy(tmp_path):
    result = startup(tmp_path, edits=[("xvcmi_ramp vcmi_ramp", "xvcmi_ramp vcmi_absent")])
    assert all(refused(result, name) for name in FIGURES)


@pytest.mark.parametrize("old, new", [("xvcasn vcasn vss", "xvcasn vcasn_absent vss"),
                                      ("xrs rs vss", "xrs rs_absent vss")])
def test_missing_node_of_the_cores(tmp_path, old, new):
    result = startup(tmp_path, {"vcasn_en_bump": 3}, edits=[(old, new)])
    assert all(refused(result, name) for name in FIGURES)
