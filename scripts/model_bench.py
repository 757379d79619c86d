#!/usr/bin/env python3
"""Block runs of the SHA at one corner, the real-number model fitted to them, and
the model's 64-point SFDR and 1024-point SNDR."""

import argparse
import os
import re
import subprocess
import sys


sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import fft  # noqa: E402
import model_fit  # noqa: E402
from model_fit import FitError  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = ["ramp", "track", "loop", "noise", "slew"]
TONE = 9.375e6
RECORDS = {"short": (64, 15, False), "long": (1024, 239, True)}
INCLUDE = re.compile(r"^(\s*\.include\s+)(\S+)\s*$", re.IGNORECASE)
COSIM_ARGS = re.compile(r'sim_args=\["([^"]+)"\]')


def deck_text(name, header, netlist):
    """The deck of bench/model with the corner's models and cells in front.

    ngspice reads a d_cosim .vvp path from the folder that it runs in, and only signoff
    rewrites $ROOT, so the project's own includes are inlined with $ROOT made absolute.
    """
    source = os.path.join(ROOT, "bench", "model", f"{name}.sp")
    with open(source) as deck:
        lines = deck.read().splitlines()

    body = []
    for line in lines[1:]:
        match = INCLUDE.match(line)
        if match and not os.path.isabs(match.group(2)):
            path = os.path.join(ROOT, match.group(2))
            try:
                with open(path) as included:
                    body.extend(included.read().replace("$ROOT", ROOT).splitlines())
            except OSError as error:
                raise FitError(f"{name}: cannot read {path}: {error.strerror}") from None
            continue
        body.append(line.replace("$ROOT", ROOT))
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n"


def link_cosim(text, folder):
    """The deck with each d_cosim .vvp linked into the folder under a lower-case name.

    ngspice folds the sim_args string to lower case, so an absolute path through a
    folder with capitals in its name would name a file that does not exist.
    """
    def link(match):
        target = match.group(1)
        if not os.path.isfile(target):
            raise FitError(f"no co-simulation build {target}: run make cosim")
        name = os.path.basename(target).lower()
        path = os.path.join(folder, name)
        if os.path.lexists(path):
            os.remove(path)
        os.symlink(target, path)
        return f'sim_args=["./{name}"]'

    return COSIM_ARGS.sub(link, text)


def run_deck(name, header, netlist, folder):
    """The deck of bench/model run in the folder, with its log."""
    text = link_cosim(deck_text(name, header, netlist), folder)
    deck_path = os.path.join(folder, f"{name}.sp")
    log_path = os.path.join(folder, f"{name}.log")
    with open(deck_path, "w") as deck:
        deck.write(text)
    result = subprocess.run(
        ["ngspice", "-b", deck_path, "-o", log_path],
        cwd=folder,
        stdout=subprocess.DEVNULL,
        stderr=subprocess.DEVNULL,
    )
    if result.returncode != 0:
        raise FitError(f"ngspice failed on {name} (exit {result.returncode}), see {log_path}")

    # a failed operating point silently becomes a transient one
    with open(log_path) as log:
        text = log.read()
    if "Transient op started" in text or "not biased" in text:
        raise FitError(f"{name}: the operating point did not converge, see {log_path}")
    return log_path


def block_runs(header, netlist, folder, temperature):
    logs = {name: run_deck(name, header, netlist, folder) for name in DECKS}

    ramp = model_fit.read_table(os.path.join(folder, "ramp.txt"), 4, min_rows=14)
    channels = model_fit.fit_ramp(ramp)

    track = model_fit.read_table(os.path.join(folder, "track.txt"), 3, min_rows=1000)
    tracking = model_fit.fit_tracking(track[:, 0], track[:, 1], track[:, 2], TONE)

    hold = model_fit.read_figures(logs["loop"], ["loop_gain_db", "loop_ugf_hz", "cs_farad"])
    hold.update(model_fit.read_figures(logs["noise"], ["hold_noise_v", "buffer_noise_density"]))
    slew = model_fit.read_figures(logs["slew"], ["slew_v_per_s"])
    timing = model_fit.read_figures(logs["ramp"], ["precharge_lag_s", "hold_time_s"])

    noise = model_fit.noise_estimate(
        temperature,
        hold["cs_farad"],
        hold["buffer_noise_density"],
        tracking["tau0"],
        tracking["gain"],
        hold["hold_noise_v"],
    )
    return {
        "OFFSET1": channels[1]["offset"],
        "GAIN1": channels[1]["gain"],
        "CUBIC1": channels[1]["cubic"],
        "OFFSET2": channels[2]["offset"],
        "GAIN2": channels[2]["gain"],
        "CUBIC2": channels[2]["cubic"],
        "TAU0": tracking["tau0"],
        "TAU2": tracking["tau2"],
        "PRECHARGE_LAG": timing["precharge_lag_s"],
        "HOLD_TIME": timing["hold_time_s"],
        "LOOP_UGF": hold["loop_ugf_hz"],
        "LOOP_GAIN": 10 ** (hold["loop_gain_db"] / 20),
        "SLEW": slew["slew_v_per_s"],
        "NOISE_RMS": noise,
    }


def write_parameters(path, parameters):
    with open(path, "w") as table:
        table.write("# arasha model parameters, written by scripts/model_bench.py\n")
        for name, value in parameters.items():
            table.write(f"{name} {value:.9e}\n")


def read_parameters(path):
    rows = {}
    try:
        with open(path) as table:
            lines = table.readlines()
    except OSError as error:
        raise FitError(f"cannot read {path}: {error.strerror}") from None
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split()
        try:
            rows[fields[0]] = float(fields[1])
        except (IndexError, ValueError):
            raise FitError(f"{path}:{number}: not a parameter: {text!r}") from None
    return rows


def run_model(parameters, folder, points, tone_bin, noise, seed=1):
    """The model's record of a coherent tone, one sample a line."""
    build = os.path.join(folder, f"model_{points}.vvp")
    record = os.path.join(folder, f"model_record_{points}.txt")
    overrides = dict(parameters)
    if not noise:
        overrides["NOISE_RMS"] = 0.0
    command = ["iverilog", "-g2012", "-s", "arasha_model_tb", "-o", build]
    command += [f"-Parasha_model_tb.POINTS={points}", f"-Parasha_model_tb.BIN={tone_bin}"]
    command += [f"-Parasha_model_tb.SEED={seed}"]
    command += [f"-Parasha_model_tb.{name}={value:.9e}" for name, value in overrides.items()]
    command += [
        os.path.join(ROOT, "model", "arasha_model_tb.sv"),
        os.path.join(ROOT, "model", "arasha_model.sv"),
        os.path.join(ROOT, "rtl", "arasha_phases.sv"),
    ]
    for step in (command, ["vvp", "-n", build, f"+record={record}"]):
        result = subprocess.run(step, cwd=folder, capture_output=True, text=True)
        if result.returncode != 0:
            raise FitError(f"{step[0]} failed: {result.stdout}{result.stderr}")
    return fft.read_record(record)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--parameters", help="skip the block runs and read this parameter table")
    args = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR") or os.getcwd()
    try:
        if args.parameters:
            parameters = read_parameters(args.parameters)
        else:
            missing = [v for v in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP") if v not in os.environ]
            if missing:
                raise FitError(f"no {', '.join(missing)} in the environment: run under signoff")
            parameters = block_runs(
                os.environ["SIGNOFF_HEADER"],
                os.environ["SIGNOFF_NETLIST"],
                folder,
                float(os.environ["SIGNOFF_TEMP"]),
            )
            write_parameters(os.path.join(folder, "model_parameters.txt"), parameters)

        figures = {}
        for name, (points, tone_bin, noise) in RECORDS.items():
            samples = run_model(parameters, folder, points, tone_bin, noise)
            figures[name] = fft.analyse(samples, tone_bin)
    except (FitError, fft.RecordError) as error:
        print(f"model_bench.py: {error}", file=sys.stderr)
        return 1

    print(f"sfdr_db = {figures['short']['sfdr_db']:.3f}")
    print(f"hd3_dbc = {figures['short']['hd3_dbc']:.3f}")
    print(f"sndr_db = {figures['long']['sndr_db']:.3f}")
    print(f"noise_uv = {parameters['NOISE_RMS'] * 1e6:.2f}")
    print(f"gain1 = {parameters['GAIN1']:.6f}")
    print(f"gain2 = {parameters['GAIN2']:.6f}")
    print(f"tau0_ps = {parameters['TAU0'] * 1e12:.2f}")
    print(f"loop_ugf_mhz = {parameters['LOOP_UGF'] / 1e6:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
