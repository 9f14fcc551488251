import shutil
from pathlib import Path

import pytest

from veegrid import build, design
from veegrid.schematic.xschem import netlist

ROOT = Path(__file__).resolve().parent.parent
VIEWS = ROOT / "xschem"
RCFILE = VIEWS / "xschemrc"


def subcircuit(text, name):
    lines = []
    inside = False
    for line in text.replace("\n+", " ").splitlines():
        words = line.split()
        if words[:2] == [".subckt", name]:
            inside = True
        if inside and words and not words[0].startswith("*"):
            lines.append(words)
        if inside and words[:1] == [".ends"]:
            return lines
    raise AssertionError(f"no .subckt {name}")


def cards(lines):
    """Instance cards by name: nets and cell or model, parameters aside."""
    found = {}
    for words in lines[1:-1]:
        found[words[0]] = [word for word in words[1:] if "=" not in word]
    return found


@pytest.mark.parametrize("cell", sorted(path.stem for path in VIEWS.glob("*.sch")))
def test_committed_schematic_netlists_from_a_scratch_folder(tmp_path, monkeypatch, cell):
    monkeypatch.chdir(tmp_path)
    out = netlist(cell, VIEWS, tmp_path / f"{cell}.spice", rcfile=RCFILE)
    text = out.read_text()
    assert "IS MISSING" not in text

    # the committed view describes the cell as the library does
    described, _ = build.describe([cell], design.load())
    expected = described[cell][0]
    lines = subcircuit(text, cell)
    assert lines[0][2:] == expected.port_names()
    got = cards(lines)
    assert sorted(got) == sorted([f"X{device.name}" for device in expected.devices]
                                 + [f"X{passive.name}" for passive in expected.passives]
                                 + [f"X{instance.name}" for instance in expected.instances])


def test_every_cell_has_a_committed_schematic():
    assert sorted(path.stem for path in VIEWS.glob("*.sch")) == sorted(build.every_cell(design.load()))


def test_schematic_without_its_subcell_fails(tmp_path, monkeypatch):
    folder = tmp_path / "views"
    folder.mkdir()
    shutil.copy(VIEWS / "abut_unit_cell.sch", folder)
    shutil.copy(RCFILE, folder)
    monkeypatch.chdir(tmp_path)
    with pytest.raises(RuntimeError, match="unit_cell"):
        netlist("abut_unit_cell", folder, tmp_path / "abut_unit_cell.spice", rcfile=folder / "xschemrc")


def test_missing_rcfile_fails(tmp_path):
    with pytest.raises(RuntimeError, match="is missing"):
        netlist("unit_cell", VIEWS, tmp_path / "unit_cell.spice", rcfile=tmp_path / "xschemrc")
