import math

import numpy as np
import pytest

import script_module

bench, _ = script_module.load("model_bench")
fft = bench.fft

AMPLITUDE = 0.55
OMEGA = 2 * math.pi * 9.375e6

IDEAL = {
    "OFFSET1": 0.0, "GAIN1": 1.0, "CUBIC1": 0.0,
    "OFFSET2": 0.0, "GAIN2": 1.0, "CUBIC2": 0.0,
    "TAU0": 0.0, "TAU2": 0.0, "PRECHARGE_LAG": 0.0, "HOLD_TIME": 9e-9,
    "LOOP_UGF": 150e6, "LOOP_GAIN": 140.0, "SLEW": 6e8, "NOISE_RMS": 0.0,
}


def record(tmp_path, points=64, tone_bin=15, noise=False, **changes):
    return bench.run_model({**IDEAL, **changes}, str(tmp_path), points, tone_bin, noise)


def test_ideal_model_returns_the_input(tmp_path):
    figures = fft.analyse(record(tmp_path), 15)
    assert figures["out_vppd"] == pytest.approx(2 * AMPLITUDE, rel=1e-4)
    assert figures["sfdr_db"] > 150


@pytest.mark.parametrize("cubic", [-0.01, 0.01])
def test_cubic_term_sets_hd3(tmp_path, cubic):
    # c A^3/4 against A: -62.4 dBc for 0.01 /V^2 at 0.55 V, whatever the sign
    expected = 20 * math.log10(abs(cubic) * AMPLITUDE**2 / 4)
    figures = fft.analyse(record(tmp_path, CUBIC1=cubic, CUBIC2=cubic), 15)
    assert figures["hd3_dbc"] == pytest.approx(expected, abs=0.1)
    assert figures["sfdr_db"] == pytest.approx(-expected, abs=0.1)


def test_channel_gain_difference_makes_the_image(tmp_path):
    # half the difference over the mean: 1e-3 apart gives -66.0 dBc at fs/2 - fin
    samples = record(tmp_path, GAIN1=1.0005, GAIN2=0.9995)
    figures = fft.analyse(samples, 15)
    assert figures["spur"] == 17
    assert figures["sfdr_db"] == pytest.approx(66.0, abs=0.1)


def test_delay_term_sets_hd3(tmp_path):
    # tau2 A^2 omega / 4 in quadrature: -47.0 dBc for 1 ns/V^2
    expected = 20 * math.log10(1e-9 * AMPLITUDE**2 * OMEGA / 4)
    figures = fft.analyse(record(tmp_path, TAU2=1e-9), 15)
    assert figures["hd3_dbc"] == pytest.approx(expected, abs=0.2)


def test_noise_sets_sndr(tmp_path):
    # 0.389 V rms over 1 mV rms is 51.8 dB
    samples = record(tmp_path, points=1024, tone_bin=239, noise=True, NOISE_RMS=1e-3)
    expected = 20 * math.log10(AMPLITUDE / math.sqrt(2) / 1e-3)
    assert fft.analyse(samples, 239)["sndr_db"] == pytest.approx(expected, abs=0.5)


def test_noise_off_in_the_short_record(tmp_path):
    samples = record(tmp_path, noise=False, NOISE_RMS=1e-3)
    assert fft.analyse(samples, 15)["sfdr_db"] > 150


def test_parameter_table_round_trip(tmp_path):
    path = tmp_path / "model_parameters.txt"
    bench.write_parameters(path, {"GAIN1": 0.9557, "TAU0": 4.08e-10})
    assert bench.read_parameters(path) == {"GAIN1": 0.9557, "TAU0": 4.08e-10}


@pytest.mark.parametrize("text, message", [("GAIN1 0.95x\n", "not a parameter"), ("GAIN1\n", "not a parameter")])
def test_garbled_parameter_table_fails(tmp_path, text, message):
    path = tmp_path / "model_parameters.txt"
    path.write_text(text)
    with pytest.raises(bench.FitError, match=message):
        bench.read_parameters(path)


def test_missing_parameter_table_fails(tmp_path):
    with pytest.raises(bench.FitError, match="cannot read"):
        bench.read_parameters(tmp_path / "none.txt")


def test_bench_outside_signoff_fails(tmp_path, monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench.main([]) == 1
    assert "run under signoff" in capsys.readouterr().err
