import subprocess

import pytest

from bench_control import ROOT


def dry_run(*arguments):
    result = subprocess.run(["make", "-n", *arguments], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return [line.split() for line in result.stdout.replace("\\\n", " ").splitlines() if line.startswith("signoff sim")]


@pytest.mark.parametrize("corner", ["ss_hot", "ss_cold", "ff_cold", "tt"])
def test_corner_conditions_stand_without_overrides(corner):
    runs = dry_run("bench", f"CORNER={corner}")
    assert [words[3] for words in runs] == ["settle", "tone"]
    for words in runs:
        assert words[words.index("--corner") + 1] == corner
        assert "--at" not in words


def test_process_name_with_overrides():
    for words in dry_run("bench", "CORNER=ss", "TEMP=-40", "VDD=1.71"):
        assert words[words.index("--corner") + 1] == "ss_cold"
        assert " ".join(words).endswith("--at temp=-40 --at vdd=1.71")


def test_one_override_alone():
    (words,) = dry_run("model-long", "CORNER=ff", "TEMP=85")
    assert words[words.index("--corner") + 1] == "ff_cold"
    assert words.count("--at") == 1 and "temp=85" in words
    assert words[words.index("--out") + 1].endswith("/ff_85")


def test_unknown_corner():
    result = subprocess.run(["make", "corner", "CORNER=nokit"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "unknown corner 'nokit'" in result.stderr
