import copy
import json
import subprocess
import sys
from pathlib import Path

import pytest

import script_module

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "phases_spice"

phases_spice, SCRIPT = script_module.load("phases_spice")

# en through an input buffer into a reset flop, its output inverted onto ph1 through an
# output buffer, and a clock load cell whose output is left open
NETLIST = {
    "modules": {
        "arasha_phases": {
            "ports": {
                "clk": {"direction": "input", "bits": [2]},
                "en": {"direction": "input", "bits": [4]},
                "ph1": {"direction": "output", "bits": [5]},
                "ph2": {"direction": "output", "bits": [6]},
                "ph3": {"direction": "output", "bits": [7]},
                "ph4": {"direction": "output", "bits": [8]},
                "rst_n": {"direction": "input", "bits": [3]},
            },
            "cells": {
                "input1": {
                    "type": "kit__buf_2",
                    "port_directions": {"A": "input", "X": "output"},
                    "connections": {"A": [4], "X": [10]},
                },
                "state[0]$_DFF_PN0_": {
                    "type": "kit__dfrtp_1",
                    "port_directions": {"CLK": "input", "D": "input", "RESET_B": "input", "Q": "output"},
                    "connections": {"CLK": [2], "D": [10], "RESET_B": [3], "Q": [11]},
                },
                "_10_": {
                    "type": "kit__inv_1",
                    "port_directions": {"A": "input", "Y": "output"},
                    "connections": {"A": [11], "Y": [12]},
                },
                "output2": {
                    "type": "kit__buf_2",
                    "port_directions": {"A": "input", "X": "output"},
                    "connections": {"A": [12], "X": [5]},
                },
                "clkload0": {
                    "type": "kit__buf_2",
                    "port_directions": {"A": "input"},
                    "connections": {"A": [2]},
                },
            },
            "netnames": {
                "clk": {"bits": [2]},
                "net1": {"bits": [10]},
                "state[0]": {"bits": [11]},
                "$auto$12": {"bits": [12]},
            },
        },
        "kit__buf_2": {"ports": {"A": {"direction": "input"}, "X": {"direction": "output"}}},
    }
}

EXPECTED_CELLS = [
    "Xinput1 en vssd vssd vddd vddd net1 kit__buf_2",
    "Xstate_0__DFF_PN0_ clk net1 rst_n vssd vssd vddd vddd state_0 kit__dfrtp_1",
    "X_10_ state_0 vssd vssd vddd vddd n12 kit__inv_1",
    "Xoutput2 n12 vssd vssd vddd vddd ph1 kit__buf_2",
    "Xclkload0 clk vssd vssd vddd vddd open_clkload0_x kit__buf_2",
]


def convert(tmp_path, netlist=NETLIST, layout="routed.def", spef="routed.spef", edit=None):
    netlist_path = tmp_path / "netlist.json"
    netlist_path.write_text(json.dumps(netlist))
    arguments = [str(netlist_path), str(CASES / "kit.spice"), str(tmp_path / "out.spice"), str(tmp_path / "out.cells")]
    for option, name in (("--def", layout), ("--spef", spef)):
        if name:
            path = CASES / name
            if edit and name in edit:
                path = tmp_path / name
                path.write_text((CASES / name).read_text().replace(*edit[name]))
            arguments += [option, str(path)]
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True)


def changed(change):
    netlist = copy.deepcopy(NETLIST)
    change(netlist["modules"]["arasha_phases"])
    return netlist


def test_known_netlist(tmp_path):
    result = convert(tmp_path)
    assert result.returncode == 0, result.stderr
    lines = (tmp_path / "out.spice").read_text().splitlines()
    assert lines[1] == "* left out, no devices: 2 kit__fill_1, 1 kit__tapvpwrvgnd_1"
    assert lines[2] == ".subckt arasha_phases clk rst_n en ph1 ph2 ph3 ph4 vddd vssd"
    assert [line for line in lines if line.startswith("X")] == EXPECTED_CELLS
    capacitors = {line.split()[1]: float(line.split()[3]) for line in lines if line.startswith("C")}
    assert capacitors == pytest.approx({"net1": 1.25e-15, "state_0": 3.1e-15, "clk": 2.0e-15}, rel=1e-9)
    assert lines[-1] == ".ends arasha_phases"
    assert (tmp_path / "out.cells").read_text().split() == ["kit__buf_2", "kit__dfrtp_1", "kit__inv_1"]


def test_femtofarad_unit(tmp_path):
    result = convert(tmp_path, edit={"routed.spef": ("*C_UNIT 1 PF", "*C_UNIT 1 FF")})
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "out.spice").read_text()
    assert "Cnet1 net1 vssd 1.250000e-18" in text


def test_without_layout_views(tmp_path):
    result = convert(tmp_path, layout=None, spef=None)
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "out.spice").read_text()
    assert "left out" not in text and "\nC" not in text


@pytest.mark.parametrize("edit, message", [
    ({"routed.def": ("- FILLER_0_1 kit__fill_1", "- DECAP_0_1 kit__decap_3")},
     "DECAP_0_1 (kit__decap_3) holds transistors but is not in the netlist"),
    ({"routed.def": ("- output2 kit__buf_2", "- output2 kit__inv_1")},
     "output2 (kit__buf_2) is not placed as such in the routed design"),
    ({"routed.def": ("COMPONENTS 8 ;", "COMPONENTS 9 ;")}, "8 components, the section declares 9"),
    ({"routed.def": ("END COMPONENTS", "END PARTS")}, "no COMPONENTS section"),
    ({"routed.def": ("- TAP_0 kit__tapvpwrvgnd_1", "- TAP_0 kit__tap_9")}, "TAP_0 (kit__tap_9) is not a cell of the kit"),
    ({"routed.spef": ("*3 clk", "*3 clk_extra")}, "a net clk_extra that the netlist lacks"),
    ({"routed.spef": ("*D_NET *2 0.0031", "*D_NET *2 three")}, "not a capacitance: 'three'"),
    ({"routed.spef": ("*C_UNIT 1 PF", "*C_UNIT 1 UF")}, "no *C_UNIT line"),
])
def test_layout_that_does_not_match(tmp_path, edit, message):
    result = convert(tmp_path, edit=edit)
    assert result.returncode != 0
    assert message in result.stderr
    assert not (tmp_path / "out.spice").exists()


@pytest.mark.parametrize("change, message", [
    (lambda module: module["ports"].pop("en"), "ports clk ph1 ph2 ph3 ph4 rst_n, expected"),
    (lambda module: module["cells"]["_10_"].update(type="kit__nand9"), "kit__nand9 is not a cell of the kit"),
    (lambda module: module["cells"]["_10_"]["connections"].pop("A"), "input A of _10_ (kit__inv_1) is not connected"),
    (lambda module: module["cells"]["_10_"]["connections"].update(A=["x"]), "undefined bit 'x'"),
])
def test_netlist_that_cannot_be_converted(tmp_path, change, message):
    result = convert(tmp_path, netlist=changed(change))
    assert result.returncode != 0
    assert message in result.stderr


def test_missing_and_garbled_inputs(tmp_path):
    result = subprocess.run(
        [sys.executable, str(SCRIPT), str(tmp_path / "none.json"), str(CASES / "kit.spice"),
         str(tmp_path / "out.spice"), str(tmp_path / "out.cells")],
        capture_output=True, text=True,
    )
    assert result.returncode != 0 and "cannot read" in result.stderr
    (tmp_path / "garbled.json").write_text("{ not json")
    result = subprocess.run(
        [sys.executable, str(SCRIPT), str(tmp_path / "garbled.json"), str(CASES / "kit.spice"),
         str(tmp_path / "out.spice"), str(tmp_path / "out.cells")],
        capture_output=True, text=True,
    )
    assert result.returncode != 0 and "not a Yosys JSON netlist" in result.stderr
    result = convert(tmp_path, edit=None, layout="missing.def")
    assert result.returncode != 0 and "cannot read" in result.stderr
