#!/usr/bin/env python3
"""Merge the parallel fingers of each device in an extracted netlist.

Magic extracts a drawn finger array as one transistor a finger, so the drawn
core reaches ngspice as 225 transistors where its schematics hold 50, and a
whole-SHA transient costs about 1.45 times as much. This writes the
same circuit with fewer instances:

- transistors with the same model, W, L, gate, bulk and pair of diffusion nets
  (in either order) become one instance with m = N and mult = N, so that ngspice
  multiplies the currents and charges and the kit's mismatch scales with
  1/sqrt(W L N), as for N separate fingers;
- the drain and source areas and perimeters are summed on each net and shared
  out again, so that every net keeps its junction area exactly;
- a dummy whose four terminals are one net is dropped: its junctions and gate
  see no voltage;
- every other line (capacitors, resistors, MIM capacitors, the .subckt and
  .ends lines) is kept as it is.

Usage: merge_fingers.py EXTRACTED.spice > MERGED.spice
"""

import re
import sys

FET = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
AREAS = ("ad", "pd", "as", "ps")
SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", re.IGNORECASE)
SCALE = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class NetlistError(Exception):
    pass


def parse_params(words, where):
    params = {}
    for word in words:
        key, sep, value = word.partition("=")
        if not sep or not key or not value:
            raise NetlistError(f"{where}: not a key=value parameter: {word!r}")
        match = SPICE_NUMBER.fullmatch(value)
        if not match:
            raise NetlistError(f"{where}: not a number: {word!r}")
        scale = match.group(2).lower() if match.group(2) else None
        params[key.lower()] = float(match.group(1)) * SCALE[scale]
    return params


def number(value):
    return f"{value:.6g}"


def merge(lines, name="netlist"):
    """Return the merged netlist lines; raise NetlistError on any line it cannot read."""
    out = []
    groups = {}  # key -> dict(name, d, s, g, b, model, w, l, count)
    area = {}  # (key, net) -> [ad-or-as, pd-or-ps] summed over the group
    subckts = 0
    ends = 0
    for number_, raw in enumerate(lines, 1):
        where = f"{name}:{number_}"
        line = raw.strip()
        if not line or line.startswith("*"):
            out.append(line)
            continue
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            subckts += 1
            out.append(line)
            continue
        if head == ".ends":
            ends += 1
            out.append(line)
            continue
        if head.startswith("c"):
            if len(words) != 4:
                raise NetlistError(f"{where}: a capacitor needs two nets and a value: {line!r}")
            out.append(line)
            continue
        if not head.startswith("x"):
            raise NetlistError(f"{where}: not an instance, capacitor or subcircuit line: {line!r}")
        models = [i for i, word in enumerate(words) if FET.match(word)]
        if not models:
            out.append(line)  # resistor or MIM capacitor
            continue
        if models != [5]:
            raise NetlistError(f"{where}: a transistor needs d g s b and a model: {line!r}")
        d, g, s, b, model = words[1:6]
        params = parse_params(words[6:], where)
        missing = [key for key in ("w", "l") + AREAS if key not in params]
        if missing:
            raise NetlistError(f"{where}: {model} lacks {', '.join(missing)}")
        extra = sorted(set(params) - set(("w", "l") + AREAS))
        if extra:
            raise NetlistError(f"{where}: cannot merge a transistor with {', '.join(extra)}")
        if d == g == s == b:
            continue  # a dummy with every terminal on one net
        key = (model, g, b, frozenset((d, s)), params["w"], params["l"])
        if key not in groups:
            groups[key] = {"name": words[0], "d": d, "s": s, "g": g, "b": b,
                           "model": model, "w": params["w"], "l": params["l"], "count": 0}
            out.append(key)
        groups[key]["count"] += 1
        for net, a, p in ((d, params["ad"], params["pd"]), (s, params["as"], params["ps"])):
            total = area.setdefault((key, net), [0.0, 0.0])
            total[0] += a
            total[1] += p
    if subckts != 1 or ends != 1:
        raise NetlistError(f"{name}: needs one .subckt and one .ends, found {subckts} and {ends}")
    if not groups:
        raise NetlistError(f"{name}: no transistor found")

    result = []
    for item in out:
        if not isinstance(item, tuple):
            result.append(item)
            continue
        group = groups[item]
        n = group["count"]
        d, s = group["d"], group["s"]
        if d == s:
            a, p = area[(item, d)]
            ad = as_ = a / (2 * n)
            pd = ps = p / (2 * n)
        else:
            ad, pd = (value / n for value in area[(item, d)])
            as_, ps = (value / n for value in area[(item, s)])
        words = [group["name"], d, group["g"], s, group["b"], group["model"],
                 f"ad={number(ad)}", f"pd={number(pd)}", f"as={number(as_)}", f"ps={number(ps)}",
                 f"w={number(group['w'])}", f"l={number(group['l'])}"]
        if n > 1:
            words += [f"m={n}", f"mult={n}"]
        result.append(" ".join(words))
    return result


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    path = argv[1]
    try:
        with open(path) as netlist:
            lines = netlist.readlines()
        merged = merge(lines, path)
    except OSError as error:
        print(f"merge_fingers: cannot read {path}: {error.strerror}", file=sys.stderr)
        return 1
    except NetlistError as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    print(f"* {path} with parallel fingers merged by scripts/merge_fingers.py (generated)")
    for line in merged:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
