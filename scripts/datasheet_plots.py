#!/usr/bin/env python3
"""Plots of doc/datasheet.rst from the folder of a signoff run of signoff/arasha.toml."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import fft  # noqa: E402

SAMPLE_RATE_MHZ = 40.0
WIDTH_IN, HEIGHT_IN, DPI = 6.4, 4.0, 100
FLOOR_DBC = -140.0
HOLD_ERROR_LIMIT_MV = 1.0
SETTLE_FLOOR_MV = 1e-4
PLOTS = ("tone", "settle", "loop", "model")


class PlotError(Exception):
    pass


def tone_records(run):
    """Tone record of each corner folder under spec/tone, by corner name."""
    folder = Path(run) / "spec" / "tone"
    records = {
        corner.name: corner / "tone_record.txt"
        for corner in sorted(folder.glob("*"))
        if (corner / "tone_record.txt").is_file()
    }
    if not records:
        raise PlotError(f"no tone_record.txt under {folder}")
    return records


def spectrum(path):
    """Bins in dBc, with the fundamental and largest spur of fft.analyse."""
    try:
        samples = fft.read_record(path)
        figures = fft.analyse(samples)
    except fft.RecordError as error:
        raise PlotError(str(error)) from None
    power = np.abs(np.fft.rfft(samples)) ** 2
    floor = power[figures["fundamental"]] * 10 ** (FLOOR_DBC / 10)
    dbc = 10 * np.log10(np.maximum(power, floor) / power[figures["fundamental"]])
    return dbc, figures


def worst_corner(records):
    """Corner of the lowest SFDR, with every corner's SFDR."""
    sfdr = {corner: spectrum(path)[1]["sfdr_db"] for corner, path in records.items()}
    return min(sfdr, key=sfdr.get), sfdr


def read_columns(path, names):
    """Named columns of a wrdata file written with wr_vecnames and wr_singlescale."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from None
    if not lines:
        raise PlotError(f"{path} is empty")

    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise PlotError(f"{path}: no column {', '.join(missing)} in the header {' '.join(header)!r}")

    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(header):
            raise PlotError(f"{path}:{number}: {len(fields)} fields, the header names {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise PlotError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise PlotError(f"{path}:{number}: value is not finite in {line.strip()!r}")
        rows.append(values)
    if len(rows) < 2:
        raise PlotError(f"{path}: {len(rows)} rows, a plot needs at least 2")

    table = np.array(rows)
    return {name: table[:, header.index(name)] for name in names}


def unity_crossing(frequency, gain_db, phase_deg):
    """Frequency and phase where the gain first falls through 0 dB, log-interpolated."""
    for index in range(1, len(frequency)):
        if gain_db[index - 1] > 0 >= gain_db[index]:
            share = gain_db[index - 1] / (gain_db[index - 1] - gain_db[index])
            low, high = math.log10(frequency[index - 1]), math.log10(frequency[index])
            crossing = 10 ** (low + share * (high - low))
            phase = phase_deg[index - 1] + share * (phase_deg[index] - phase_deg[index - 1])
            return crossing, phase
    raise PlotError("the gain does not fall through 0 dB in the sweep")


def figure(rows=1):
    try:
        import matplotlib
    except ImportError:
        raise PlotError("matplotlib is not installed (python3 -m pip install matplotlib)") from None

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plt.rcParams.update({"font.size": 8})
    fig, axes = plt.subplots(rows, 1, figsize=(WIDTH_IN, HEIGHT_IN), squeeze=False)
    return fig, [row[0] for row in axes]


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=DPI)
    import matplotlib.pyplot as plt

    plt.close(fig)
    print(f"wrote {path}")


def draw_spectrum(axis, dbc, figures, title):
    length = 2 * (len(dbc) - 1)
    frequency = np.arange(len(dbc)) * SAMPLE_RATE_MHZ / length
    width = 1.2 if length <= 128 else 0.4
    axis.vlines(frequency, FLOOR_DBC, dbc, colors="tab:blue", linewidth=width)

    # dc and fs/2 are left out of the SFDR, as in fft.py
    for bin_number in (0, len(dbc) - 1):
        axis.vlines(frequency[bin_number], FLOOR_DBC, dbc[bin_number], colors="0.6", linewidth=1.2)

    fundamental, spur = figures["fundamental"], figures["spur"]
    axis.plot(frequency[fundamental], dbc[fundamental], "o", color="tab:green", markersize=4)
    axis.annotate(
        f"fundamental, {frequency[fundamental]:.3f} MHz",
        (frequency[fundamental], 0),
        xytext=(6, -4),
        textcoords="offset points",
        va="top",
    )
    axis.plot(frequency[spur], dbc[spur], "o", color="tab:red", markersize=4)
    axis.annotate(
        f"largest spur, SFDR {figures['sfdr_db']:.1f} dB",
        (frequency[spur], dbc[spur]),
        xytext=(6, 4),
        textcoords="offset points",
    )
    axis.set_xlim(-0.3, SAMPLE_RATE_MHZ / 2 + 0.3)
    axis.set_ylim(FLOOR_DBC, 10)
    axis.set_ylabel("dBc")
    axis.set_title(title)
    axis.grid(True, linewidth=0.3)


def plot_tone(run, doc):
    records = tone_records(run)
    if "tt" not in records:
        raise PlotError(f"no tone record of tt under {Path(run) / 'spec' / 'tone'}")
    worst, _ = worst_corner(records)
    corners = ["tt"] if worst == "tt" else ["tt", worst]

    fig, axes = figure(len(corners))
    for axis, corner in zip(axes, corners):
        dbc, figures = spectrum(records[corner])
        if corner != "tt":
            label = f"{corner}, the lowest SFDR of the run"
        elif worst == "tt":
            label = "tt, also the lowest SFDR of the run"
        else:
            label = "tt"
        draw_spectrum(axis, dbc, figures, f"{len(dbc) * 2 - 2}-point tone record, {label}")
    axes[-1].set_xlabel("frequency at 40 MS/s (MHz)")
    save(fig, doc / "tone_spectrum.png")


def plot_settle(run, doc):
    path = Path(run) / "spec" / "settle" / "tt" / "settle_wave.txt"
    wave = read_columns(path, ("hold_time", "hold_a", "hold_b"))
    time_ns = wave["hold_time"] * 1e9

    fig, (top, bottom) = figure(2)
    top.plot(time_ns, wave["hold_a"], color="tab:blue", label="normal hold")
    top.plot(time_ns, wave["hold_b"], color="tab:orange", linestyle="--", label="tenfold hold")
    top.set_ylabel("channel 1 output (V)")
    top.legend(loc="best")
    top.set_title("settle bench at tt, differential output of both SHAs")
    top.grid(True, linewidth=0.3)

    # the normal copy's channel switch kicks its load by a few hundred microvolts as it
    # opens, so the settling is shown on the tenfold copy, which stays in hold to the end
    distance_mv = 1e3 * np.abs(wave["hold_b"] - wave["hold_b"][-1])
    bottom.semilogy(time_ns, np.maximum(distance_mv, SETTLE_FLOOR_MV), color="tab:orange")
    bottom.axhline(HOLD_ERROR_LIMIT_MV, color="tab:red", linewidth=0.8)
    bottom.annotate("hold error limit", (time_ns[0], HOLD_ERROR_LIMIT_MV), xytext=(2, 3),
                    textcoords="offset points", color="tab:red")
    bottom.set_ylim(SETTLE_FLOOR_MV, None)
    bottom.set_ylabel("tenfold copy against\nits last value (mV)")
    bottom.set_xlabel("time in the bench (ns)")
    bottom.grid(True, linewidth=0.3)
    save(fig, doc / "settle_hold.png")


def plot_loop(run, doc):
    path = Path(run) / "spec" / "loop" / "tt" / "loop_gain.txt"
    loop = read_columns(path, ("frequency", "tddb", "tdph", "tcdb", "tcph"))
    frequency = loop["frequency"]

    fig, (gain, phase) = figure(2)
    traces = (("td", "differential", "tab:blue", 7), ("tc", "common mode", "tab:orange", -7))
    for prefix, label, colour, lift in traces:
        crossing, phase_at = unity_crossing(frequency, loop[f"{prefix}db"], loop[f"{prefix}ph"])
        gain.semilogx(frequency, loop[f"{prefix}db"], color=colour, label=label)
        phase.semilogx(frequency, loop[f"{prefix}ph"], color=colour, label=label)
        phase.plot(crossing, phase_at, "o", color=colour, markersize=4)
        phase.annotate(
            f"{crossing / 1e6:.0f} MHz, margin {180 + phase_at:.1f} deg",
            (crossing, phase_at),
            xytext=(-8, lift),
            textcoords="offset points",
            ha="right",
            va="center",
            bbox={"facecolor": "white", "edgecolor": "none", "pad": 1},
        )
    gain.axhline(0, color="0.5", linewidth=0.6)
    gain.set_ylabel("return ratio (dB)")
    gain.legend(loc="lower left")
    gain.set_title("hold loop and common-mode loop at tt")
    gain.grid(True, linewidth=0.3)
    phase.axhline(-180, color="0.5", linewidth=0.6)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.grid(True, linewidth=0.3)
    save(fig, doc / "loop_gain.png")


def plot_model(run, doc):
    path = Path(run) / "spec" / "model" / "tt" / "model_record_1024.txt"
    if not path.is_file():
        raise PlotError(f"no model record {path}: the model bench has not written it")
    dbc, figures = spectrum(path)
    fig, (axis,) = figure()
    draw_spectrum(axis, dbc, figures, f"model, {len(dbc) * 2 - 2}-point record at tt")
    axis.set_xlabel("frequency at 40 MS/s (MHz)")
    save(fig, doc / "model_spectrum.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, help="run folder, e.g. build/signoff/arasha")
    parser.add_argument("--doc", default="doc", help="folder of the PNG files")
    parser.add_argument("--plots", default=",".join(PLOTS), help=f"some of {','.join(PLOTS)}")
    args = parser.parse_args(argv)

    chosen = [name for name in args.plots.split(",") if name]
    unknown = [name for name in chosen if name not in PLOTS]
    if unknown or not chosen:
        parser.error(f"--plots takes some of {','.join(PLOTS)}")
    for folder in (args.run, args.doc):
        if not Path(folder).is_dir():
            print(f"datasheet_plots.py: no folder {folder}", file=sys.stderr)
            return 1

    makers = {"tone": plot_tone, "settle": plot_settle, "loop": plot_loop, "model": plot_model}
    failed = 0
    for name in chosen:
        try:
            makers[name](args.run, Path(args.doc))
        except PlotError as error:
            print(f"datasheet_plots.py: {name}: {error}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
