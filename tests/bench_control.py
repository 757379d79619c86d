"""Runs the control code of a bench deck against a small test circuit."""

import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")


def control_section(deck):
    """The lines between .control and .endc of bench/DECK, exactly as they stand."""
    lines = (ROOT / "bench" / deck).read_text().splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    assert len(starts) == 1 and len(ends) == 1 and starts[0] < ends[0], f"bench/{deck} needs one .control section"
    return "\n".join(lines[starts[0] + 1 : ends[0]])


def marked_block(deck, name):
    """The lines between '* begin measure NAME' and '* end measure NAME' of bench/DECK."""
    lines = (ROOT / "bench" / deck).read_text().splitlines()
    begins = [index for index, line in enumerate(lines) if line.strip() == f"* begin measure {name}"]
    ends = [index for index, line in enumerate(lines) if line.strip() == f"* end measure {name}"]
    assert len(begins) == 1 and len(ends) == 1 and begins[0] < ends[0], f"bench/{deck} needs one measure {name}"
    return "\n".join(lines[begins[0] + 1 : ends[0]])


@dataclass
class Run:
    returncode: int
    stdout: str
    stderr: str

    @property
    def figures(self):
        """Every 'name = number' line. A line without a number, which ngspice prints
        for an undefined vector, is no figure."""
        found = {}
        for line in self.stdout.splitlines():
            match = FIGURE.match(line)
            if match:
                try:
                    found[match.group(1)] = float(match.group(2))
                except ValueError:
                    pass
        return found

    @property
    def simulated(self):
        return "No. of Data Rows" in self.stdout


def run(tmp_path, case, code, params=None, edits=()):
    """Runs tests/cases/CASE with CODE in place of its MEASURES line.

    params are .param lines placed after the case's own, so they win. edits are
    (old, new) replacements in the case's netlist, each of which must match.
    """
    text = (CASES / case).read_text()
    for old, new in edits:
        assert old in text, f"{old!r} is not in {case}"
        text = text.replace(old, new)
    assert text.count("\nMEASURES\n") == 1, f"{case} needs one MEASURES line"
    text = text.replace("\nMEASURES\n", "\n" + code + "\n")
    overrides = "".join(f".param {name}={value}\n" for name, value in (params or {}).items())
    text = re.sub(r"^\.end\s*$", lambda _: overrides + ".end", text, count=1, flags=re.M | re.I)
    deck = tmp_path / Path(case).name
    deck.write_text(text)
    # an own .spiceinit, so that one in the home folder is not read
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", deck.name], capture_output=True, text=True, cwd=tmp_path)
    return Run(result.returncode, result.stdout, result.stderr)


def refused(result, name):
    """The run reached its analysis and then exited non-zero or printed no NAME figure."""
    assert result.simulated, result.stdout + result.stderr
    return result.returncode != 0 or name not in result.figures
