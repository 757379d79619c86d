import subprocess
import sys
from pathlib import Path

import pytest

import script_module

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "merge_fingers"

merge_fingers, SCRIPT = script_module.load("merge_fingers")


def merged(name):
    return merge_fingers.merge((CASES / name).read_text().splitlines(), name)


def transistors(lines):
    result = {}
    for line in lines:
        words = line.split()
        if words and words[0].startswith("X") and "fet" in line:
            params = dict(word.split("=") for word in words[6:])
            result[words[0]] = (words[1:6], {key: float(value) for key, value in params.items()})
    return result


def net_area(device, net):
    """Drain or source area and perimeter of one merged device on a net, times m."""
    (d, _, s, _, _), params = device
    m = params.get("m", 1)
    area = perimeter = 0.0
    if d == net:
        area += params["ad"] * m
        perimeter += params["pd"] * m
    if s == net:
        area += params["as"] * m
        perimeter += params["ps"] * m
    return area, perimeter


def test_parallel_fingers_become_one_device_with_their_areas():
    devices = transistors(merged("two_fingers.spice"))
    # X0 and X2 are one device; X3 is another width; the dummy X1 is gone
    assert sorted(devices) == ["X0", "X3"]
    nets, params = devices["X0"]
    assert nets == ["n1", "g", "n2", "vss", "sky130_fd_pr__nfet_01v8"]
    assert params["m"] == 2 and params["mult"] == 2
    assert params["w"] == 2 and params["l"] == 0.5
    # n1: 1 (X0 drain) + 0.5 (X2 source); n2: 2 (X0 source) + 3 (X2 drain)
    assert net_area(devices["X0"], "n1") == pytest.approx((1.5, 7.0))
    assert net_area(devices["X0"], "n2") == pytest.approx((5.0, 14.0))
    assert params["ad"] == pytest.approx(0.75)
    assert params["as"] == pytest.approx(2.5)


def test_single_finger_is_kept_without_multiplier():
    nets, params = transistors(merged("two_fingers.spice"))["X3"]
    assert nets[:4] == ["n1", "g", "n2", "vss"]
    assert "m" not in params and "mult" not in params
    assert (params["ad"], params["pd"], params["as"], params["ps"]) == (1, 4, 1, 4)


def test_other_lines_are_kept_as_they_are():
    lines = merged("two_fingers.spice")
    assert "Cw0 n1 vss 1.5e-15" in lines
    assert "X4 n1 vss vss sky130_fd_pr__res_high_po_0p35 l=2.9" in lines
    assert "X5 vss n2 sky130_fd_pr__cap_mim_m3_1 l=10 w=10" in lines
    assert lines.count(".subckt cell n1 n2 g vss") == 1
    assert not any(line.startswith("X1 ") for line in lines)


def test_either_finger_order_gives_the_same_net_areas():
    text = (CASES / "two_fingers.spice").read_text().splitlines()
    x0 = next(i for i, line in enumerate(text) if line.startswith("X0 "))
    x2 = next(i for i, line in enumerate(text) if line.startswith("X2 "))
    text[x0], text[x2] = text[x2], text[x0]
    devices = transistors(merge_fingers.merge(text, "swapped"))
    device = devices["X2"]
    assert device[0][0] == "n2"  # the first finger now sets the orientation
    assert net_area(device, "n1") == pytest.approx((1.5, 7.0))
    assert net_area(device, "n2") == pytest.approx((5.0, 14.0))


def test_spice_suffixes_are_read():
    nets, params = transistors(merged("spice_units.spice"))["X0"]
    # a: area 1.5k + 1500, perimeter 2m + 2; b: area 0.25 + 0.25, perimeter 3000u + 3
    assert net_area((nets, params), "a") == pytest.approx((3000.0, 2.002))
    assert net_area((nets, params), "b") == pytest.approx((0.5, 3.003))


@pytest.mark.parametrize("name, message", [
    ("garbled_area.spice", "not a number"),
    ("missing_area.spice", "lacks ad"),
    ("no_ends.spice", "one .subckt and one .ends"),
    ("unknown_line.spice", "not an instance"),
    ("short_transistor.spice", "needs d g s b"),
])
def test_unreadable_netlists_fail(name, message):
    with pytest.raises(merge_fingers.NetlistError, match=message):
        merged(name)


def test_command_line_fails_on_missing_and_garbled_input(tmp_path):
    missing = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "none.spice")],
                             capture_output=True, text=True)
    assert missing.returncode == 1 and "cannot read" in missing.stderr
    garbled = subprocess.run([sys.executable, SCRIPT, str(CASES / "garbled_area.spice")],
                             capture_output=True, text=True)
    assert garbled.returncode == 1 and "not a number" in garbled.stderr
    good = subprocess.run([sys.executable, SCRIPT, str(CASES / "two_fingers.spice")],
                          capture_output=True, text=True)
    assert good.returncode == 0 and "m=2 mult=2" in good.stdout
