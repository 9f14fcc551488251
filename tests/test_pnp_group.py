from pathlib import Path

import pytest

from veegrid import build
from veegrid.blocks import pnp_group
from veegrid.checks import emitters
from veegrid.checks.emitters import EmitterError
from veegrid.layout.tcl import Box
from veegrid.schematic.xschem import netlist

ROOT = Path(__file__).resolve().parent.parent
VIEWS = ROOT / "xschem"
EMITTER_LAYERS = ("m2c", "m2", "m3c", "m3")

GOOD = """\
.subckt pnp_group e1 e8 vss
XQ1 vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1
""" + "".join(f"XQ8_{index} vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1\n" for index in range(8)) + ".ends\n"


@pytest.fixture(scope="module")
def drawn():
    return pnp_group.layout()


# the description and the layout

def test_q1_stands_in_the_centre_with_the_eight_round_it():
    assert pnp_group.PLACES[pnp_group.CENTRE] == (1, 1)
    assert sorted(pnp_group.PLACES.values()) == [(column, row) for column in range(3) for row in range(3)]
    cell = pnp_group.describe()
    assert [port.name for port in cell.ports] == ["e1", "e8", "vss"]
    assert len(cell.passives) == 9


def test_every_emitter_has_the_same_plates(drawn):
    _, core, _ = drawn
    assert sorted(device.name for device in core.generated) == sorted(pnp_group.PLACES)

    def plates(name):
        x, y = pnp_group.origin(name)
        area = emitter_area(name)
        found = sorted((layer, box.moved(-x, -y).magic()) for layer, box in core.shapes
                       if layer in EMITTER_LAYERS and box.x0 >= area.x0 and box.x1 <= area.x1
                       and box.y0 >= area.y0 and box.y1 <= area.y1)
        assert {layer for layer, _ in found} == set(EMITTER_LAYERS)
        return found

    centre = plates(pnp_group.CENTRE)
    assert all(plates(name) == centre for name in pnp_group.OUTER)


def emitter_area(name):
    x, y = pnp_group.origin(name)
    low, high = pnp_group.EMITTER
    return Box(x + low, y + low, x + high, y + high)


def test_only_e8_wires_run_onto_an_emitter(drawn):
    _, core, _ = drawn
    e8_track = core.tracks["e8", "up"]
    for name in pnp_group.PLACES:
        area = emitter_area(name)
        crossing = [(layer, box) for layer, box in core.shapes if layer in ("m2", "m3")
                    and box.x0 < area.x1 and area.x0 < box.x1 and box.y0 < area.y1 and area.y0 < box.y1
                    and not (box.x0 >= area.x0 and box.x1 <= area.x1 and box.y0 >= area.y0 and box.y1 <= area.y1)]
        if name == pnp_group.CENTRE:
            assert crossing == []
        else:
            assert all(layer == "m3" or box == e8_track for layer, box in crossing), (name, crossing)


def test_the_kit_cell_is_never_written_back(drawn):
    _, core, _ = drawn
    assert "writeall" not in core.tcl()


def test_abutment_places_the_group():
    assert build.order(["abut_pnp_group"]) == ["pnp_group", "abut_pnp_group"]


# the emitter check

def test_committed_schematic_holds_one_device_on_e1_and_eight_on_e8(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    out = netlist("pnp_group", VIEWS, tmp_path / "pnp_group.spice", rcfile=VIEWS / "xschemrc")
    assert emitters.check(out) == []


def test_good_netlist_passes():
    assert emitters.faults(emitters.devices(GOOD)) == []


@pytest.mark.parametrize("old, new, says", [
    ("XQ8_0 vss vss e8", "XQ8_0 vss vss e1", "2 devices on e1"),
    ("XQ1 vss vss e1", "XQ1 vss vss e8", "0 devices on e1"),
    ("XQ8_7 vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1\n", "", "7 devices on e8"),
    ("XQ1 vss vss e1", "XQ1 e1 vss vss", "collector on e1"),
    ("XQ8_3 vss vss e8", "XQ8_3 vss e8 e8", "base on e8"),
    ("XQ8_3 vss vss e8", "XQ8_3 vss vss e9", "emitter on e9"),
    ("XQ1 vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1", "XQ1 vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=2",
     "not a single device"),
])
def test_netlist_off_by_one_device_fails(old, new, says):
    assert old in GOOD
    found = emitters.faults(emitters.devices(GOOD.replace(old, new)))
    assert any(says in fault for fault in found), found


def test_continuation_lines_are_joined():
    text = GOOD.replace("XQ1 vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1",
                        "XQ1 vss vss\n+ e1 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1")
    assert emitters.faults(emitters.devices(text)) == []


@pytest.mark.parametrize("text, says", [
    (GOOD.replace("pnp_group e1", "pnp_other e1"), "no .subckt pnp_group"),
    (GOOD.replace(".ends\n", ""), "has no .ends"),
    (GOOD.replace("XQ1 vss vss e1", "XQ1 vss e1"), "is not a sky130_fd_pr__pnp_05v5_W3p40L3p40"),
    (GOOD.replace("XQ1 vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40", "XQ1 vss vss e1 sky130_fd_pr__pnp_05v5_W0p68L0p68"),
     "is not a sky130_fd_pr__pnp_05v5_W3p40L3p40"),
    (GOOD.replace(".ends", "R1 e1 vss 1k\n.ends"), "card R1"),
    ("", "no .subckt pnp_group"),
])
def test_garbled_netlist_fails(text, says):
    with pytest.raises(EmitterError, match=says):
        emitters.devices(text)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(EmitterError, match="no netlist"):
        emitters.check(tmp_path / "pnp_group.spice")
    assert emitters.main([str(tmp_path / "pnp_group.spice")]) == 2


def test_command_fails_on_a_fault(tmp_path, capsys):
    path = tmp_path / "pnp_group.spice"
    path.write_text(GOOD.replace("XQ8_0 vss vss e8", "XQ8_0 vss vss e1"))
    assert emitters.main([str(path)]) == 1
    assert "2 devices on e1" in capsys.readouterr().out
    path.write_text(GOOD)
    assert emitters.main([str(path)]) == 0
