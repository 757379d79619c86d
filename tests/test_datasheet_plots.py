import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import script_module

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "datasheet_plots"

plots, SCRIPT = script_module.load("datasheet_plots")

LENGTH = 64
TONE_BIN = 15


def tone(spur_bin, spur_dbc):
    k = np.arange(LENGTH)
    samples = 0.5 * np.sin(2 * np.pi * TONE_BIN * k / LENGTH + 0.3)
    samples += 0.5 * 10 ** (spur_dbc / 20) * np.cos(2 * np.pi * spur_bin * k / LENGTH + 1.1)
    return samples


def write_tone(run, corner, samples):
    folder = run / "spec" / "tone" / corner
    folder.mkdir(parents=True)
    path = folder / "tone_record.txt"
    path.write_text("# differential output, V\n" + "".join(f"{value:.12e}\n" for value in samples))
    return path


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)


def test_spectrum_marks_fundamental_and_spur(tmp_path):
    path = write_tone(tmp_path, "tt", tone(19, -70))
    dbc, figures = plots.spectrum(path)
    assert len(dbc) == LENGTH // 2 + 1
    assert figures["fundamental"] == TONE_BIN
    assert figures["spur"] == 19
    assert dbc[TONE_BIN] == 0
    assert dbc[19] == pytest.approx(-70, abs=0.1)
    assert figures["sfdr_db"] == pytest.approx(70, abs=0.1)
    assert dbc.min() >= plots.FLOOR_DBC


@pytest.mark.parametrize("levels", [(-64, -75), (-75, -64)])
def test_worst_corner_is_the_lowest_sfdr(tmp_path, levels):
    write_tone(tmp_path, "ss_cold", tone(19, levels[0]))
    write_tone(tmp_path, "ff_cold", tone(21, levels[1]))
    write_tone(tmp_path, "tt", tone(19, -90))
    worst, sfdr = plots.worst_corner(plots.tone_records(tmp_path))
    assert worst == ("ss_cold" if levels[0] > levels[1] else "ff_cold")
    assert sfdr[worst] == pytest.approx(64, abs=0.1)
    assert sfdr["tt"] == pytest.approx(90, abs=0.1)


def test_no_tone_record_fails(tmp_path):
    (tmp_path / "spec" / "tone" / "tt").mkdir(parents=True)
    with pytest.raises(plots.PlotError, match="no tone_record.txt"):
        plots.tone_records(tmp_path)


def test_garbled_tone_record_fails(tmp_path):
    path = write_tone(tmp_path, "tt", tone(19, -70))
    path.write_text(path.read_text() + "0.1 V\n")
    with pytest.raises(plots.PlotError, match="not a number"):
        plots.worst_corner(plots.tone_records(tmp_path))


def test_columns_by_name(tmp_path):
    path = tmp_path / "loop_gain.txt"
    path.write_text(" frequency  tddb  tdph \n 1e4  40  -1 \n 1e5  38  -10 \n 1e6  20  -80 \n")
    columns = plots.read_columns(path, ("tdph", "frequency"))
    assert list(columns["frequency"]) == [1e4, 1e5, 1e6]
    assert list(columns["tdph"]) == [-1, -10, -80]


@pytest.mark.parametrize(
    "name, message",
    [
        ("missing.txt", "cannot read"),
        ("empty.txt", "is empty"),
        ("wrong_header.txt", "no column hold_time"),
        ("short_row.txt", "2 fields"),
        ("garbled.txt", "not a number"),
        ("nan.txt", "not finite"),
        ("one_row.txt", "at least 2"),
    ],
)
def test_bad_columns_fail(name, message):
    with pytest.raises(plots.PlotError, match=message):
        plots.read_columns(CASES / name, ("hold_time", "hold_a", "hold_b"))


def test_unity_crossing_of_one_pole():
    frequency = np.logspace(4, 10, 241)
    gain = 40 - 20 * np.log10(np.maximum(frequency / 1e6, 1))
    phase = -90 - 10 * np.log10(frequency / 1e4)
    crossing, phase_at = plots.unity_crossing(frequency, gain, phase)
    assert crossing == pytest.approx(1e8, rel=1e-3)
    assert phase_at == pytest.approx(-130, abs=0.01)


def test_unity_crossing_skips_a_rising_gain():
    frequency = np.array([1e4, 1e5, 1e6, 1e7])
    gain = np.array([-10.0, 10.0, 10.0, -10.0])
    phase = np.array([0.0, -20.0, -40.0, -60.0])
    crossing, phase_at = plots.unity_crossing(frequency, gain, phase)
    assert crossing == pytest.approx(10**6.5, rel=1e-6)
    assert phase_at == pytest.approx(-50)


def test_no_unity_crossing_fails():
    frequency = np.array([1e4, 1e5, 1e6])
    with pytest.raises(plots.PlotError, match="0 dB"):
        plots.unity_crossing(frequency, np.array([40.0, 30.0, 1.0]), np.zeros(3))


def test_missing_model_record_fails(tmp_path):
    (tmp_path / "doc").mkdir()
    result = run("--run", tmp_path, "--doc", tmp_path / "doc", "--plots", "model")
    assert result.returncode == 1
    assert "no model record" in result.stderr
    assert "model_record_1024.txt" in result.stderr
    assert not list((tmp_path / "doc").iterdir())


def test_missing_run_folder_fails(tmp_path):
    result = run("--run", tmp_path / "nothing", "--doc", tmp_path, "--plots", "tone")
    assert result.returncode == 1
    assert "no folder" in result.stderr


def test_unknown_plot_fails(tmp_path):
    result = run("--run", tmp_path, "--doc", tmp_path, "--plots", "tone,noise")
    assert result.returncode == 2


def window_lines():
    text = (ROOT / "bench" / "settle.sp").read_text()
    start = text.index("let first =")
    end = text.index("wrdata settle_wave.txt")
    return text[start : text.index("\n", end)]


def test_settle_window_of_the_deck(tmp_path):
    deck = tmp_path / "window.sp"
    deck.write_text(
        "settle window\n"
        ".option num_threads=1\n"
        "va a 0 sin(0 0.5 10meg)\n"
        "vb b 0 sin(0 0.4 10meg)\n"
        ".control\n"
        "tran 100p 100n 0 100p\n"
        "let da = v(a)\n"
        "let db = v(b)\n"
        "let tsa = 40n\n"
        "let tra = 60n\n"
        "meas tran before find v(a) at=25n\n"
        f"{window_lines()}\n"
        "meas tran after find v(a) at=25n\n"
        ".endc\n"
        ".end\n"
    )
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    measured = dict(re.findall(r"^(before|after)\s+=\s+(\S+)", result.stdout, flags=re.M))
    assert measured["before"] == measured["after"]

    wave = plots.read_columns(tmp_path / "settle_wave.txt", ("hold_time", "hold_a", "hold_b"))
    time = wave["hold_time"]
    assert 38e-9 <= time[0] < 38.2e-9
    assert 59.8e-9 < time[-1] <= 60e-9
    assert np.all(np.diff(time) > 0)
    assert wave["hold_a"] == pytest.approx(0.5 * np.sin(2 * np.pi * 10e6 * time), abs=2e-3)
    assert wave["hold_b"] == pytest.approx(0.4 * np.sin(2 * np.pi * 10e6 * time), abs=2e-3)
