#!/usr/bin/env python3
"""Turn the flow's routed netlist of arasha_phases into a SPICE subcircuit of kit cells."""

import argparse
import json
import re
import sys

PORTS = ["clk", "rst_n", "en", "ph1", "ph2", "ph3", "ph4"]
SUPPLY = {"VPWR": "vddd", "VPB": "vddd", "VGND": "vssd", "VNB": "vssd"}
CONSTANT = {"0": "vssd", "1": "vddd"}


class NetlistError(Exception):
    pass


def kit_cells(path):
    """Pin order of every kit cell, and whether its subcircuit holds a device."""
    orders = {}
    devices = {}
    current = None
    with open(path) as kit:
        for line in kit:
            words = line.split()
            if not words:
                continue
            keyword = words[0].lower()
            if keyword == ".subckt" and len(words) > 1:
                current = words[1]
                orders[current] = words[2:]
                devices[current] = False
            elif keyword == ".ends":
                current = None
            elif current and keyword[0] in "xm":
                devices[current] = True
    return orders, devices


def spice_name(name):
    """A Verilog name as a SPICE node or instance name: state[0] becomes state_0."""
    name = re.sub(r"\[(\d+)\]", r"_\1", name)
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def net_names(module):
    names = {}
    for name, port in module["ports"].items():
        for bit in port["bits"]:
            names.setdefault(bit, name)
    for name, net in sorted(module["netnames"].items()):
        if name.startswith("$"):
            continue
        for index, bit in enumerate(net["bits"]):
            if isinstance(bit, int):
                label = name if len(net["bits"]) == 1 else f"{name}[{index}]"
                names.setdefault(bit, spice_name(label))
    return names


def def_components(path):
    """Instance name to cell of the COMPONENTS section of a DEF file."""
    try:
        text = open(path).read()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}") from None
    match = re.search(r"^COMPONENTS\s+(\d+)\s*;(.*?)^END COMPONENTS", text, re.M | re.S)
    if not match:
        raise NetlistError(f"{path}: no COMPONENTS section")
    components = {}
    for entry in match.group(2).split(";"):
        words = entry.split()
        if not words:
            continue
        if words[0] != "-" or len(words) < 3:
            raise NetlistError(f"{path}: not a component: {entry.strip()!r}")
        components[words[1].replace("\\", "")] = words[2]
    if len(components) != int(match.group(1)):
        raise NetlistError(f"{path}: {len(components)} components, the section declares {match.group(1)}")
    return components


def spef_capacitances(path):
    """Total wire capacitance of each net of a SPEF file, in farads."""
    try:
        text = open(path).read()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}") from None
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(FF|PF)\s*$", text, re.M)
    if not unit:
        raise NetlistError(f"{path}: no *C_UNIT line")
    scale = float(unit.group(1)) * (1e-15 if unit.group(2) == "FF" else 1e-12)
    names = dict(re.findall(r"^\*(\d+)\s+(\S+)\s*$", text, re.M))
    capacitances = {}
    for reference, value in re.findall(r"^\*D_NET\s+(\S+)\s+(\S+)", text, re.M):
        name = names.get(reference[1:], reference) if reference.startswith("*") else reference
        try:
            capacitances[name.replace("\\", "")] = float(value) * scale
        except ValueError:
            raise NetlistError(f"{path}: not a capacitance: {value!r} on {name}") from None
    if not capacitances:
        raise NetlistError(f"{path}: no *D_NET entries")
    return capacitances


def pin_direction(modules, cell, kind, pin):
    """A pin's direction from the instance, else from the cell's blackbox in the same JSON."""
    if pin in cell["port_directions"]:
        return cell["port_directions"][pin]
    return modules.get(kind, {}).get("ports", {}).get(pin, {}).get("direction")


def convert(modules, orders, devices, components=None, capacitances=None, top="arasha_phases"):
    if top not in modules:
        raise NetlistError(f"no module {top} in the netlist")
    module = modules[top]
    names = net_names(module)

    def net(bit):
        if isinstance(bit, str):
            if bit not in CONSTANT:
                raise NetlistError(f"undefined bit '{bit}'")
            return CONSTANT[bit]
        return names.get(bit, f"n{bit}")

    ports = module["ports"]
    if sorted(ports) != sorted(PORTS):
        raise NetlistError(f"ports {' '.join(sorted(ports))}, expected {' '.join(sorted(PORTS))}")
    for name, port in ports.items():
        if len(port["bits"]) != 1:
            raise NetlistError(f"port {name} is a bus, only single-bit ports are handled")

    lines = []
    used = set()
    for name, cell in module["cells"].items():
        kind = cell["type"]
        if kind not in orders:
            raise NetlistError(f"{kind} is not a cell of the kit")
        if components is not None and components.get(name) != kind:
            raise NetlistError(f"{name} ({kind}) is not placed as such in the routed design")
        used.add(kind)
        pins = []
        for pin in orders[kind]:
            if pin in SUPPLY:
                pins.append(SUPPLY[pin])
            elif pin in cell["connections"]:
                pins.append(net(cell["connections"][pin][0]))
            elif pin_direction(modules, cell, kind, pin) == "output":
                pins.append(f"open_{spice_name(name)}_{pin.lower()}")
            else:
                raise NetlistError(f"input {pin} of {name} ({kind}) is not connected")
        lines.append(f"X{spice_name(name)} {' '.join(pins)} {kind}")

    # cells of the layout that the netlist leaves out must hold no device
    dropped = {}
    for name, kind in sorted((components or {}).items()):
        if name in module["cells"]:
            continue
        if kind not in devices:
            raise NetlistError(f"{name} ({kind}) is not a cell of the kit")
        if devices[kind]:
            raise NetlistError(f"{name} ({kind}) holds transistors but is not in the netlist")
        dropped[kind] = dropped.get(kind, 0) + 1

    wires = []
    if capacitances is not None:
        known = {name: spice_name(name) for name in module["netnames"]}
        for name, value in sorted(capacitances.items()):
            if name not in known:
                raise NetlistError(f"the parasitics name a net {name} that the netlist lacks")
            if value > 0:
                wires.append(f"C{known[name]} {known[name]} vssd {value:.6e}")

    text = [f"* generated by scripts/phases_spice.py from the routed netlist of {top}, do not edit"]
    if dropped:
        listed = ", ".join(f"{count} {kind}" for kind, count in sorted(dropped.items()))
        text.append(f"* left out, no devices: {listed}")
    text += [f".subckt {top} {' '.join(PORTS)} vddd vssd", *lines]
    if wires:
        text += ["* wire capacitance of each net from the flow's parasitics", *wires]
    text.append(f".ends {top}")
    return "\n".join(text) + "\n", sorted(used)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys JSON of the routed netlist")
    parser.add_argument("kit", help="the kit's standard-cell SPICE")
    parser.add_argument("spice", help="subcircuit to write")
    parser.add_argument("cells", help="list of the kit cells used, one a line")
    parser.add_argument("--def", dest="layout", help="the routed DEF, whose cells are checked against the netlist")
    parser.add_argument("--spef", help="the routed parasitics, for each net's wire capacitance")
    parser.add_argument("--top", default="arasha_phases")
    args = parser.parse_args(argv)

    try:
        try:
            modules = json.load(open(args.netlist))["modules"]
        except OSError as error:
            raise NetlistError(f"cannot read {args.netlist}: {error.strerror}") from None
        except (ValueError, KeyError, TypeError):
            raise NetlistError(f"{args.netlist}: not a Yosys JSON netlist") from None
        orders, devices = kit_cells(args.kit)
        components = def_components(args.layout) if args.layout else None
        capacitances = spef_capacitances(args.spef) if args.spef else None
        text, used = convert(modules, orders, devices, components, capacitances, args.top)
    except NetlistError as error:
        print(f"phases_spice.py: {error}", file=sys.stderr)
        return 1

    with open(args.spice, "w") as out:
        out.write(text)
    with open(args.cells, "w") as out:
        out.write("".join(f"{kind}\n" for kind in used))
    return 0


if __name__ == "__main__":
    sys.exit(main())
