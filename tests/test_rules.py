# Own layout rules on small geometries

import os
from pathlib import Path

import klayout.db as db
import pytest

from layout import rules

CASES = sorted(Path(__file__).parent.joinpath("cases").glob("rules_*.txt"))
LYP = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def build(case, folder):
    """GDS from a case file; returns its path and the expected figures."""
    layers = rules.kit_layers(LYP)
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    expected = {}
    for line in case.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "expect":
            expected[words[1]] = int(words[2])
            continue
        name, *corners = words
        index = layout.layer(*layers[name])
        top.shapes(index).insert(db.DBox(*map(float, corners)))
    path = folder / f"{case.stem}.gds"
    layout.write(str(path))
    return path, expected


@pytest.mark.parametrize("case", CASES, ids=[case.stem for case in CASES])
def test_case(case, tmp_path):
    gds, expected = build(case, tmp_path)
    print(f"rules case {case.stem}: expecting {expected}")
    assert expected, f"{case.name} expects nothing"
    assert rules.figures(gds, LYP) == expected


def test_every_rule_passes_and_fails():
    seen = {}
    for case in CASES:
        for line in case.read_text().splitlines():
            if line.startswith("expect"):
                _, name, value = line.split()
                seen.setdefault(name, set()).add(int(value) > 0)
    assert seen == {"lu_b_violations": {True, False}, "wide_space_violations": {True, False}}


def test_missing_gds(tmp_path, capsys):
    assert rules.main([str(tmp_path / "none.gds"), "--lyp", str(LYP)]) == 1
    assert "missing" in capsys.readouterr().err


def test_garbled_gds(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58this is no stream file")
    assert rules.main([str(path), "--lyp", str(LYP)]) == 1
    assert "error" in capsys.readouterr().err


def test_empty_gds(tmp_path, capsys):
    layout = db.Layout()
    layout.create_cell("empty")
    path = tmp_path / "empty.gds"
    layout.write(str(path))
    assert rules.main([str(path), "--lyp", str(LYP)]) == 1


def test_wrong_layer_map(tmp_path, capsys):
    path = tmp_path / "nokit.lyp"
    path.write_text("<layer-properties></layer-properties>")
    gds, _ = build(CASES[0], tmp_path)
    assert rules.main([str(gds), "--lyp", str(path)]) == 1
    assert "no drawing layer" in capsys.readouterr().err


def test_strict_exit(tmp_path, capsys):
    failing = next(case for case in CASES if "lu_b_violations 1" in case.read_text())
    gds, _ = build(failing, tmp_path)
    assert rules.main([str(gds), "--lyp", str(LYP), "--strict"]) == 2
    assert "violates" in capsys.readouterr().out
    passing = next(case for case in CASES if "violations 1" not in case.read_text())
    gds, _ = build(passing, tmp_path)
    assert rules.main([str(gds), "--lyp", str(LYP), "--strict"]) == 0
