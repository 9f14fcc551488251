import shutil
from pathlib import Path

import pytest

from veegrid import build, design
from veegrid.checks import views
from veegrid.checks.views import ViewError
from veegrid.layout.tcl import Box, Layout

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
PAIR = CASES / "views"
TILES = CASES / "lef"
TILE_PORTS = ["a", "vss"]
TILE_EXTENTS = {"met1": (0, 0, 10, 10), "met2": (0, 0, 10, 10)}


PRODUCT_CELLS = build.every_cell(design.load())


@pytest.fixture(scope="module")
def described():
    return build.describe(PRODUCT_CELLS, design.load())


# the built and committed views

@pytest.mark.parametrize("name", PRODUCT_CELLS)
def test_mag_symbol_and_subcircuit_share_the_port_order(name, described):
    done, _ = described
    cell, drawn = done[name]
    assert views.port_order_faults(name, cell.port_names(), build.BUILD, drawn is not None) == []


def test_every_committed_lef_has_its_pins_symmetry_and_obstruction(described):
    ports = views.exported_ports(*described)
    assert views.committed_lef_faults(ROOT / "lef", build.BUILD / "gds", ports) == []


def test_cores_export_a_pin_for_every_net_with_a_track(described):
    ports = views.exported_ports(*described)
    assert ports["cc_mirror_core"] == ["vb1", "vb2", "vss", "mid"]
    assert ports["dummy_ring_core"] == ["vss", "drain"]


# port order

def test_pair_views_agree():
    assert views.port_order_faults("pair", ["a", "b", "vss"], PAIR) == []


def test_swapped_mag_ports_are_a_fault(tmp_path):
    shutil.copytree(PAIR, tmp_path, dirs_exist_ok=True)
    shutil.copy(PAIR / "pair_swapped.mag", tmp_path / "mag" / "pair.mag")
    assert views.port_order_faults("pair", ["a", "b", "vss"], tmp_path) == [
        "pair.mag orders its ports b a vss, not a b vss"]


def test_description_in_another_order_faults_every_view():
    assert len(views.port_order_faults("pair", ["b", "a", "vss"], PAIR)) == 3


def test_missing_build_view_fails(tmp_path):
    shutil.copytree(PAIR, tmp_path, dirs_exist_ok=True)
    (tmp_path / "xschem" / "pair.sym").unlink()
    with pytest.raises(ViewError, match="no symbol"):
        views.port_order_faults("pair", ["a", "b", "vss"], tmp_path)


def test_garbled_port_number_fails():
    with pytest.raises(ViewError, match="port line"):
        views.mag_ports(PAIR / "pair_garbled.mag")


def test_unnamed_symbol_pin_fails():
    with pytest.raises(ViewError, match="without a name"):
        views.symbol_pins(PAIR / "pair_unnamed.sym")


def test_netlist_without_the_subcircuit_fails():
    with pytest.raises(ViewError, match="no .subckt absent"):
        views.subckt_ports(PAIR / "spice" / "pair.spice", "absent")


def test_magic_numbers_the_labels_in_port_order():
    layout = Layout("pair")
    layout.port("b", "m2", Box(0, 0, 1, 1))
    layout.port("a", "m2", Box(0, 2, 1, 3))
    script = layout.tcl(["a", "b"])
    assert script.index("port a make 1") < script.index("port b make 2")


def test_labels_that_miss_a_port_are_refused():
    layout = Layout("pair")
    layout.port("a", "m2", Box(0, 0, 1, 1))
    layout.port("a", "m2", Box(0, 2, 1, 3))
    with pytest.raises(ValueError, match="do not name each port"):
        layout.tcl(["a", "b"])


# LEF

def tile(name="tile"):
    return views.read_lef(TILES / f"{name}.lef")["tile"]


def test_tile_with_obstruction_at_the_setback_passes():
    assert views.lef_faults(tile(), TILE_PORTS, TILE_EXTENTS) == []


@pytest.mark.parametrize("name", ["tile_obs_short", "tile_origin"])
def test_obstruction_just_short_of_the_setback_fails(name):
    assert views.lef_faults(tile(name), TILE_PORTS, TILE_EXTENTS) == [
        "tile: met2 more than 1 um inside its extent is under no OBS or PIN at (1.002, 5.000) um"]


def test_clearance_of_two_spacings_round_an_inner_pin_passes():
    assert views.lef_faults(tile("tile_inner_pin"), TILE_PORTS, TILE_EXTENTS) == []


def test_clearance_just_past_two_spacings_fails():
    assert views.lef_faults(tile("tile_inner_pin_wide"), TILE_PORTS, TILE_EXTENTS) == [
        "tile: met2 more than 1 um inside its extent is under no OBS or PIN at (4.150, 4.150) um"]


def test_layer_in_use_without_obstruction_fails():
    extents = dict(TILE_EXTENTS, li1=(0, 0, 2.01, 2.01))
    assert views.lef_faults(tile(), TILE_PORTS, extents) == [
        "tile: li1 more than 1 um inside its extent is under no OBS or PIN at (1.005, 1.005) um"]


def test_layer_extent_within_twice_the_setback_is_not_judged():
    assert views.lef_faults(tile(), TILE_PORTS, dict(TILE_EXTENTS, li1=(0, 0, 2, 2))) == []


def test_missing_and_extra_pins_are_faults():
    assert views.lef_faults(tile(), ["a", "b"], TILE_EXTENTS) == [
        "tile: no PIN with a shape for b", "tile: PIN vss is no port"]


@pytest.mark.parametrize("name,stated", [("tile_no_symmetry", "nothing"), ("tile_symmetry_x", "X")])
def test_symmetry_short_of_x_y_is_a_fault(name, stated):
    assert views.lef_faults(tile(name), TILE_PORTS, TILE_EXTENTS) == [
        f"tile: SYMMETRY states {stated}, not X Y"]


@pytest.mark.parametrize("name,match", [("tile_garbled", "expected 4 numbers"), ("tile_unclosed", "ends inside")])
def test_garbled_lef_fails(name, match):
    with pytest.raises(ViewError, match=match):
        tile(name)


def test_missing_lef_fails(tmp_path):
    with pytest.raises(ViewError, match="no LEF"):
        views.read_lef(tmp_path / "tile.lef")


def test_missing_gds_fails(tmp_path):
    with pytest.raises(ViewError, match="no GDS"):
        views.layer_extents(tmp_path, "tile")


def test_cell_without_a_committed_lef_is_a_fault(tmp_path):
    assert views.committed_lef_faults(tmp_path, tmp_path, {"tile": TILE_PORTS}) == [
        f"tile: no LEF in {tmp_path}"]
