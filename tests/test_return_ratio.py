import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests/cases/loop/known_loop.sp"


def product_definition():
    text = (ROOT / "bench/loop.sp").read_text()
    found = re.findall(r"^define returnratio\(.*$", text, flags=re.M)
    assert len(found) == 1, "bench/loop.sp must define returnratio once"
    return found[0]


def run_case(tmp_path, definition):
    deck = tmp_path / "known_loop.sp"
    deck.write_text(CASE.read_text().replace("RETURNRATIO", definition))
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    values = dict(re.findall(r"^(\S+) = (\S+)", result.stdout, flags=re.M))
    return result, values


def test_known_loop_matches_ideal_break(tmp_path):
    result, values = run_case(tmp_path, product_definition())
    assert result.returncode == 0, result.stderr
    # the loop gain is about -33 at low frequency and falls below 0.02 at the top
    for key in ("mag(ratio[0])", "mag(ratio[20])", "mag(ratio[40])", "mag(ratio[50])"):
        assert abs(float(values[key]) - 1) < 1e-3, key
    assert abs(float(values["ph(ratio[40])"])) < 1e-3
    assert float(values["real(t[0])"]) == pytest.approx(float(values["real(ideal[0])"]), rel=1e-3)


def test_missing_definition_fails(tmp_path):
    result, values = run_case(tmp_path, "* no definition")
    assert "mag(ratio[0])" not in values
