import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import script_module

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "fft"

fft, SCRIPT = script_module.load("fft")

LENGTH = 64
TONE_BIN = 15


def tone(amplitude=0.5, spurs=(), dc=0.0, length=LENGTH):
    """Coherent tone at TONE_BIN with (bin, dBc) spurs and a DC offset."""
    k = np.arange(length)
    samples = dc + amplitude * np.sin(2 * np.pi * TONE_BIN * k / length + 0.3)
    for spur_bin, level in spurs:
        samples += amplitude * 10 ** (level / 20) * np.cos(2 * np.pi * spur_bin * k / length + 1.1)
    return samples


def write(path, samples):
    path.write_text("# differential output, V\n" + "".join(f"{value:.12e}\n" for value in samples))
    return path


def run(*args, env=None):
    return subprocess.run(
        [sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True, env=env
    )


def figures(output):
    return {name: float(value) for name, value in (line.split(" = ") for line in output.splitlines())}


def test_known_tone_from_command_line(tmp_path):
    record = write(tmp_path / "tone.txt", tone(spurs=[(19, -63)], dc=0.02))
    result = run(record)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["sfdr_db"] == pytest.approx(63, abs=0.1)
    assert values["out_vppd"] == pytest.approx(1.0, rel=0.005)
    assert values["hd3_dbc"] == pytest.approx(-63, abs=0.1)
    assert values["hd2_dbc"] < -150


@pytest.mark.parametrize("spurs", [[(7, -70), (25, -64)], [(7, -64), (25, -70)]])
def test_worst_of_two_spurs(spurs):
    result = fft.analyse(tone(spurs=spurs))
    assert result["sfdr_db"] == pytest.approx(64, abs=0.1)
    assert result["spur"] == (7 if spurs[0][1] == -64 else 25)


def test_half_rate_spur_and_dc_are_ignored():
    samples = tone(spurs=[(19, -63)], dc=2.0)
    samples += 0.3 * (-1.0) ** np.arange(LENGTH)
    result = fft.analyse(samples)
    assert result["fundamental"] == TONE_BIN
    assert result["sfdr_db"] == pytest.approx(63, abs=0.1)


def test_given_bin_and_signoff_folder(tmp_path):
    write(tmp_path / "tone_record.txt", tone(spurs=[(30, -66)]))
    result = run("--signoff", "--bin", TONE_BIN, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["sfdr_db"] == pytest.approx(66, abs=0.1)
    assert values["hd2_dbc"] == pytest.approx(-66, abs=0.1)


@pytest.mark.parametrize("level, accepted", [(-1, True), (1, False)])
def test_given_bin_must_be_the_largest(tmp_path, level, accepted):
    # a spur 1 dB under the tone leaves 1 dB of SFDR, and 1 dB over it means that the
    # record does not hold the tone in bin 15
    write(tmp_path / "tone_record.txt", tone(spurs=[(7, level)]))
    result = run("--signoff", "--bin", TONE_BIN, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    if accepted:
        assert result.returncode == 0, result.stderr
        assert figures(result.stdout)["sfdr_db"] == pytest.approx(1.0, abs=0.01)
    else:
        assert result.returncode != 0
        assert "bin 15 is not the fundamental: bin 7 is larger" in result.stderr
        assert result.stdout == ""


def test_signoff_record_missing(tmp_path):
    result = run("--signoff", "--bin", TONE_BIN, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode != 0
    assert "cannot read" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize(
    "name, message",
    [
        ("missing.txt", "cannot read"),
        ("empty.txt", "no samples"),
        ("garbled.txt", "not a number"),
        ("nan.txt", "sample is nan"),
        ("inf.txt", "sample is -inf"),
        ("short.txt", "power of two"),
        ("length48.txt", "power of two"),
    ],
)
def test_bad_record_fails(tmp_path, name, message):
    path = CASES / name
    if name == "length48.txt":
        path = write(tmp_path / name, tone(length=48))
    result = run(path)
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""


def test_sndr_sums_every_spur():
    samples = tone(spurs=[(7, -60), (25, -66)])
    expected = -10 * np.log10(10 ** (-60 / 10) + 10 ** (-66 / 10))
    assert fft.analyse(samples)["sndr_db"] == pytest.approx(expected, abs=0.05)


def test_sndr_counts_half_rate_spur_once():
    # 0.5 V peak carries 0.125 W; 5 mV at fs/2 carries 25 uW, 36.99 dB below
    samples = tone() + 0.005 * (-1.0) ** np.arange(LENGTH)
    assert fft.analyse(samples)["sndr_db"] == pytest.approx(36.99, abs=0.05)


def test_sndr_of_white_noise():
    length = 1024
    k = np.arange(length)
    rng = np.random.default_rng(7)
    noise = 250e-6 * rng.standard_normal(length)
    samples = 0.5 * np.sin(2 * np.pi * 239 * k / length) + noise
    expected = 10 * np.log10(0.125 / np.mean(noise**2))
    assert fft.analyse(samples, 239)["sndr_db"] == pytest.approx(expected, abs=0.1)
