import pytest

from bench_control import control_section, refused, run

CASE = "startup/two_copies.sp"
FIGURES = ("enable_error_pct", "ramp_error_pct", "enable_final_error_pct", "ramp_final_error_pct",
           "enable_settle_ns", "ramp_settle_ns")


def core_startup(tmp_path, params=None, edits=()):
    return run(tmp_path, CASE, control_section("core_startup.sp"), params, edits)


def test_errors_and_settling_of_known_traces(tmp_path):
    result = core_startup(tmp_path, {"vcmi_en_bump": 4, "rs_en_drift": 0.3,
                                     "i_vbuf_ramp_bump": -2, "vcasn_ramp_drift": 0.8})
    assert result.returncode == 0, result.stderr
    figures = result.figures
    assert figures["enable_error_pct"] == pytest.approx(4.0, abs=1e-3)
    assert figures["enable_final_error_pct"] == pytest.approx(0.3, abs=1e-3)
    assert figures["ramp_error_pct"] == pytest.approx(2.0, abs=1e-3)
    assert figures["ramp_final_error_pct"] == pytest.approx(0.8, abs=1e-3)
    assert figures["enable_settle_ns"] == pytest.approx(400, abs=1e-6)
    assert figures["ramp_settle_ns"] == pytest.approx(300, abs=1e-6)


@pytest.mark.parametrize("first, last", [("vcasn", "vcmi"), ("vcmi", "vcasn")])
def test_worst_trace_in_either_place(tmp_path, first, last):
    params = {f"{first}_en_bump": 2.5, f"{last}_en_bump": 1.5, f"{last}_en_jump": "1.1u",
              f"{first}_ramp_jump": "10.9u", f"{first}_ramp_drift": -0.5, f"{last}_ramp_drift": 0.7}
    figures = core_startup(tmp_path, params).figures
    assert figures["enable_error_pct"] == pytest.approx(2.5, abs=1e-3)
    assert figures["enable_settle_ns"] == pytest.approx(600, abs=1e-6)
    assert figures["ramp_settle_ns"] == pytest.approx(900, abs=1e-6)
    assert figures["ramp_final_error_pct"] == pytest.approx(0.7, abs=1e-3)


@pytest.mark.parametrize("old, new", [("xvcmi_en vcmi_en", "xvcmi_en vcmi_absent"),
                                      ("vbuf_ramp vdda_ramp vdda_buf_ramp 0", "vbuf_absent vdda_ramp vdda_buf_ramp 0"),
                                      ("xrs rs vss", "xrs rs_absent vss")])
def test_missing_trace(tmp_path, old, new):
    result = core_startup(tmp_path, {"vcasn_en_bump": 3}, edits=[(old, new)])
    assert all(refused(result, name) for name in FIGURES)


def test_run_that_starts_enabled(tmp_path):
    result = core_startup(tmp_path, {"en_start": 1.0})
    assert all(refused(result, name) for name in FIGURES)


def test_reference_far_from_its_design_current(tmp_path):
    result = core_startup(tmp_path, {"rs_op": 0.3})
    assert all(refused(result, name) for name in FIGURES)
