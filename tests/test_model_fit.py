import math
from pathlib import Path

import numpy as np
import pytest

import script_module

CASES = Path(__file__).resolve().parent / "cases" / "model"

fit, _ = script_module.load("model_fit")

LEVELS = [-0.55, -0.33, -0.11, 0.11, 0.33, 0.55]


def ramp_rows(channels):
    """Warm-up at mid-scale, then each level on channel 1 and channel 2."""
    rows = [[0, 1, 0.0, channels[1](0.0)], [1, 2, 0.0, channels[2](0.0)]]
    period = 2
    for level in LEVELS:
        for channel in (1, 2):
            rows.append([period, channel, level, channels[channel](level)])
            period += 1
    return np.array(rows)


def polynomial(offset, gain, cubic):
    return lambda x: offset + gain * x + cubic * x**3


def test_known_cubic_of_each_channel():
    rows = ramp_rows({1: polynomial(-1e-4, 0.9556, -1.2e-3), 2: polynomial(2e-4, 0.9550, 0.8e-3)})
    channels = fit.fit_ramp(rows)
    assert channels[1]["cubic"] == pytest.approx(-1.2e-3, rel=0.02)
    assert channels[2]["cubic"] == pytest.approx(0.8e-3, rel=0.02)
    assert channels[1]["gain"] == pytest.approx(0.9556, rel=1e-6)
    assert channels[2]["offset"] == pytest.approx(2e-4, rel=1e-6)


def test_warm_up_samples_are_left_out():
    good = polynomial(0.0, 0.95, -1e-3)
    rows = ramp_rows({1: good, 2: good})
    rows[0, 3] = rows[1, 3] = 0.1
    assert fit.fit_ramp(rows)[1]["offset"] == pytest.approx(0.0, abs=1e-9)


def test_cubic_among_higher_orders():
    # a fifth-order term the size of the cubic's moves the fitted cubic by under a third
    rows = ramp_rows({1: lambda x: 0.95 * x - 1e-3 * x**3 - 1e-3 * x**5, 2: polynomial(0, 0.95, -1e-3)})
    channels = fit.fit_ramp(rows)
    assert -1.5e-3 < channels[1]["cubic"] < -1.0e-3
    assert channels[2]["cubic"] == pytest.approx(-1e-3, rel=0.02)


def test_too_few_levels_fail():
    with pytest.raises(fit.FitError, match="distinct levels"):
        fit.fit_channel([0.1, 0.1, 0.2, 0.3], [0.1, 0.1, 0.2, 0.3])


@pytest.mark.parametrize(
    "name, message",
    [
        ("missing.txt", "cannot read"),
        ("ramp_garbled.txt", "not a number"),
        ("ramp_short_row.txt", "columns"),
        ("ramp_nan.txt", "nan"),
    ],
)
def test_bad_ramp_table_fails(name, message):
    with pytest.raises(fit.FitError, match=message):
        fit.read_table(CASES / name, 4, min_rows=2)


def test_ramp_without_channel_two_fails():
    rows = fit.read_table(CASES / "ramp_one_channel.txt", 4, min_rows=6)
    with pytest.raises(fit.FitError, match="channel 2"):
        fit.fit_ramp(rows)


def tracking(tau0, tau2, cubic=0.0, periods=1.0, points=4000, frequency=9.375e6, gain=0.956):
    time = np.linspace(0, periods / frequency, points)
    omega = 2 * np.pi * frequency
    x = 0.55 * np.sin(omega * time + 0.4)
    slope = 0.55 * omega * np.cos(omega * time + 0.4)
    sampled = 1e-5 + gain * (x - (tau0 + tau2 * x**2) * slope) + cubic * x**3
    return time, x, sampled


def test_known_delay_terms():
    result = fit.fit_tracking(*tracking(0.41e-9, 2e-9, cubic=-1e-3), 9.375e6)
    assert result["tau0"] == pytest.approx(0.41e-9, rel=0.02)
    assert result["tau2"] == pytest.approx(2e-9, rel=0.03)
    assert result["gain"] == pytest.approx(0.956, rel=1e-3)


def test_delay_term_keeps_its_sign():
    result = fit.fit_tracking(*tracking(0.41e-9, -2e-9), 9.375e6)
    assert result["tau2"] == pytest.approx(-2e-9, rel=0.03)


def test_last_period_of_a_longer_run():
    time, x, sampled = tracking(0.3e-9, 1e-9, periods=1.5, points=6000)
    sampled[: len(time) // 4] += 0.2
    result = fit.fit_tracking(time, x, sampled, 9.375e6)
    assert result["tau2"] == pytest.approx(1e-9, rel=0.03)


def test_short_tracking_run_fails():
    with pytest.raises(fit.FitError, match="periods of the tone"):
        fit.fit_tracking(*tracking(0.4e-9, 0.0, periods=0.5), 9.375e6)


def test_inverted_tracking_fails():
    time, x, sampled = tracking(0.4e-9, 0.0)
    with pytest.raises(fit.FitError, match="gain"):
        fit.fit_tracking(time, x, -sampled, 9.375e6)


def test_figures_from_a_log():
    figures = fit.read_figures(CASES / "hold_good.log", ["loop_ugf_hz", "hold_noise_v"])
    assert figures == {"loop_ugf_hz": 1.49718e8, "hold_noise_v": 0.000142576}


@pytest.mark.parametrize(
    "name, message",
    [("hold_no_noise.log", "no hold_noise_v"), ("hold_garbled.log", "loop_ugf_hz is"), ("missing.log", "cannot read")],
)
def test_bad_log_fails(name, message):
    with pytest.raises(fit.FitError, match=message):
        fit.read_figures(CASES / name, ["loop_gain_db", "loop_ugf_hz", "hold_noise_v"])


def test_noise_of_capacitors_alone():
    # 2kT/C of 1 pF at 27 C is 91.0 uV rms, and no buffer or hold noise adds
    rms = fit.noise_estimate(27.0, 1e-12, 0.0, 0.4e-9, 1.0, 0.0)
    assert rms == pytest.approx(91.0e-6, rel=0.005)


def test_noise_terms_add_in_power():
    # buffer 2.5 nV/rtHz through 1/(4 tau0) of 625 MHz is 62.5 uV; hold noise 100 uV
    rms = fit.noise_estimate(27.0, 1e-12, 2.5e-9, 0.4e-9, 1.0, 100e-6)
    expected = math.sqrt(91.0e-6**2 + 62.5e-6**2 + 100e-6**2)
    assert rms == pytest.approx(expected, rel=0.005)
    assert fit.noise_estimate(27.0, 1e-12, 2.5e-9, 0.4e-9, 0.5, 100e-6) < rms


def test_negative_noise_term_fails():
    with pytest.raises(fit.FitError):
        fit.noise_estimate(27.0, -1e-12, 2.5e-9, 0.4e-9, 1.0, 100e-6)
