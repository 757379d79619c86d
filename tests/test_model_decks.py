import re
from pathlib import Path

import pytest

import script_module

ROOT = Path(__file__).resolve().parents[1]

model_bench, _ = script_module.load("model_bench")


def deck(tmp_path, monkeypatch, text, included=None):
    (tmp_path / "bench" / "model").mkdir(parents=True)
    (tmp_path / "bench" / "model" / "case.sp").write_text(text)
    if included is not None:
        (tmp_path / "inc").mkdir()
        (tmp_path / "inc" / "level.spice").write_text(included)
    monkeypatch.setattr(model_bench, "ROOT", str(tmp_path))
    return model_bench.deck_text("case", "/kit/header.spice", "/run/cells.spice")


def test_includes_inlined_with_root_made_absolute(tmp_path, monkeypatch):
    text = deck(
        tmp_path,
        monkeypatch,
        "case title\n.include inc/level.spice\n.include /abs/models.spice\nr1 a b 1k\n"
        ".model m d_cosim sim_args=[\"$ROOT/build/a.vvp\"]\n.end\n",
        ".subckt level a b\n.model n d_cosim sim_args=[\"$ROOT/build/b.vvp\"]\n.ends\n",
    )
    lines = text.splitlines()
    assert lines[:3] == ["case title", ".include /kit/header.spice", ".include /run/cells.spice"]
    assert lines[3:5] == [".subckt level a b", f'.model n d_cosim sim_args=["{tmp_path}/build/b.vvp"]']
    assert ".include /abs/models.spice" in lines
    assert f'.model m d_cosim sim_args=["{tmp_path}/build/a.vvp"]' in lines
    assert "$ROOT" not in text


def test_missing_include_fails(tmp_path, monkeypatch):
    with pytest.raises(model_bench.FitError, match="cannot read .*inc/absent.spice"):
        deck(tmp_path, monkeypatch, "case title\n.include inc/absent.spice\n.end\n")


def test_ramp_deck_of_the_project():
    text = model_bench.deck_text("ramp", "/kit/header.spice", "/run/cells.spice")
    assert "$ROOT" not in text
    assert f'sim_args=["{ROOT}/build/cosim/arasha_phases_cosim.vvp"]' in text
    assert re.search(r"^\.subckt arasha_sha ", text, re.M)
    assert re.search(r"^\.subckt arasha_phases_cosim ", text, re.M)
    relative = [line for line in text.splitlines() if re.match(r"\s*\.include\s+[^/\s]", line, re.I)]
    assert relative == []


def test_cosim_build_linked_under_lower_case_name(tmp_path):
    build = tmp_path / "Checkout" / "build"
    build.mkdir(parents=True)
    (build / "Counter.vvp").write_text("vvp image\n")
    (build / "pair.vvp").write_text("vvp pair image\n")
    folder = tmp_path / "Run"
    folder.mkdir()
    text = (
        "case title\n"
        f'.model m d_cosim simulation="ivlng" sim_args=["{build}/Counter.vvp"]\n'
        f'.model p d_cosim sim_args=["{build}/pair.vvp"]\n'
        "r1 a b 1k\n"
    )
    lines = model_bench.link_cosim(text, str(folder)).splitlines()
    assert lines == [
        "case title",
        '.model m d_cosim simulation="ivlng" sim_args=["./counter.vvp"]',
        '.model p d_cosim sim_args=["./pair.vvp"]',
        "r1 a b 1k",
    ]
    assert (folder / "counter.vvp").read_text() == "vvp image\n"
    assert (folder / "pair.vvp").read_text() == "vvp pair image\n"
    # a second run in the same folder replaces the links
    model_bench.link_cosim(text, str(folder))
    assert (folder / "counter.vvp").resolve() == (build / "Counter.vvp").resolve()


def test_cosim_build_missing_fails(tmp_path):
    text = f'.model m d_cosim sim_args=["{tmp_path}/build/absent.vvp"]\n'
    with pytest.raises(model_bench.FitError, match="no co-simulation build .*absent.vvp"):
        model_bench.link_cosim(text, str(tmp_path))
    assert list(tmp_path.iterdir()) == []
