#!/usr/bin/env python3
"""SFDR, output swing and harmonics of a coherent tone record of the SHA."""

import argparse
import math
import os
import sys

import numpy as np

MIN_LENGTH = 16
# floor on bin power relative to the fundamental, so a spur-free record stays finite
FLOOR_DBC = -300.0


class RecordError(Exception):
    pass


def read_record(path):
    try:
        with open(path) as record:
            lines = record.readlines()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}") from None

    samples = []
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        try:
            value = float(text)
        except ValueError:
            raise RecordError(f"{path}:{number}: not a number: {text!r}") from None
        if not math.isfinite(value):
            raise RecordError(f"{path}:{number}: sample is {text}")
        samples.append(value)

    length = len(samples)
    if length == 0:
        raise RecordError(f"{path}: the record holds no samples")
    if length < MIN_LENGTH or length & (length - 1):
        raise RecordError(
            f"{path}: {length} samples, the record needs a power of two of at least {MIN_LENGTH}"
        )
    return np.array(samples)


def alias(bin_number, length):
    folded = bin_number % length
    return length - folded if folded > length // 2 else folded


def analyse(samples, fundamental=None):
    length = len(samples)
    spectrum = np.fft.rfft(samples)
    power = np.abs(spectrum) ** 2
    # DC and the fs/2 bin (the interleaving offset spur) are left out
    band = np.arange(1, length // 2)

    largest = int(band[np.argmax(power[band])])
    if fundamental is None:
        fundamental = largest
    elif fundamental not in band:
        raise RecordError(f"bin {fundamental} is outside 1 to {length // 2 - 1}")
    elif power[largest] > power[fundamental]:
        raise RecordError(f"bin {fundamental} is not the fundamental: bin {largest} is larger")

    carrier = power[fundamental]
    if carrier == 0:
        raise RecordError(f"bin {fundamental} holds no signal")
    floor = carrier * 10 ** (FLOOR_DBC / 10)

    def dbc(level):
        return 10 * math.log10(max(level, floor) / carrier)

    spurs = band[band != fundamental]

    # every bin but dc and the fundamental, with fs/2, which has no mirror image
    others = 2 * power[spurs].sum() + power[length // 2]
    sndr_db = 10 * math.log10(2 * carrier / max(others, 2 * floor))

    return {
        "sfdr_db": -dbc(power[spurs].max()),
        "sndr_db": sndr_db,
        "spur": int(spurs[np.argmax(power[spurs])]),
        "out_vppd": 2 * 2 * abs(spectrum[fundamental]) / length,
        "hd3_dbc": dbc(power[alias(3 * fundamental, length)]),
        "hd2_dbc": dbc(power[alias(2 * fundamental, length)]),
        "fundamental": fundamental,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", nargs="?", help="one sample a line, # starts a comment")
    parser.add_argument(
        "--bin", type=int, help="bin of the fundamental, which must be the largest (default: the largest)"
    )
    parser.add_argument(
        "--signoff", action="store_true", help="read tone_record.txt in $SIGNOFF_DIR"
    )
    args = parser.parse_args(argv)

    if args.signoff:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            parser.error("--signoff needs SIGNOFF_DIR in the environment")
        path = os.path.join(folder, "tone_record.txt")
    elif args.record:
        path = args.record
    else:
        parser.error("give a record, or --signoff")

    try:
        figures = analyse(read_record(path), args.bin)
    except RecordError as error:
        print(f"fft.py: {error}", file=sys.stderr)
        return 1

    print(f"sfdr_db = {figures['sfdr_db']:.3f}")
    print(f"out_vppd = {figures['out_vppd']:.5f}")
    print(f"hd3_dbc = {figures['hd3_dbc']:.3f}")
    print(f"hd2_dbc = {figures['hd2_dbc']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
