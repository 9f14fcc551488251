import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from veegrid import build, design
from veegrid.analysis.gradient import owner_counts
from veegrid.blocks import cs_array, tiler
from veegrid.checks import array
from veegrid.checks.array import ArrayError, faults

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds"


@pytest.fixture(scope="module")
def product():
    return design.load()


@pytest.fixture(scope="module")
def drawn(product):
    return {seg: cs_array.layout(product, seg) for seg in tiler.SEGMENTATIONS}


# description and drawing against the tiler

@pytest.mark.parametrize("seg", tiler.SEGMENTATIONS)
def test_layout_places_every_unit_where_the_tiler_does(product, drawn, seg):
    grid = cs_array.pitch(product)
    *_, core = drawn[seg][2]
    placed = {p.name: (p.x, p.y) for p in core.placements if p.cell == cs_array.UNIT}
    centre = ((cs_array.SIDE + 2) * grid.x / 2 + core.dummies_at, (cs_array.SIDE + 2) * grid.y / 2)
    expected = tiler.placement(seg, grid.x, grid.y)
    assert len(placed) == len(expected) == 1024
    for unit in expected:
        x, y = placed[unit.name]
        assert (x + grid.x / 2 - centre[0], y + grid.y / 2 - centre[1]) == pytest.approx((unit.x, unit.y), abs=1e-6)


@pytest.mark.parametrize("seg", tiler.SEGMENTATIONS)
def test_every_owner_drain_is_one_port(product, drawn, seg):
    cell, top, _ = drawn[seg]
    nets = cs_array.owners(seg)
    assert cell.port_names() == nets + ["vb1", "vss"]
    drains = {}
    for device in cell.devices:
        drains[device.d] = drains.get(device.d, 0) + 1
    counts = {cs_array.net_of(owner): count for owner, count in owner_counts(10, seg).items()}
    assert {net: drains[net] for net in nets} == counts
    assert drains["vss"] == len(cell.devices) - 1024
    labels = [label[0] for label in top.labels]
    assert sorted(labels) == sorted(cell.port_names())


@pytest.mark.parametrize("seg", tiler.SEGMENTATIONS)
def test_every_segmentation_routes_within_its_slots_and_tracks(product, seg):
    grid = cs_array.pitch(product)
    routing = cs_array.route_drains(grid, cs_array.units(product, seg))
    assert len(set(routing.tracks.values())) == len(routing.tracks) == len(cs_array.owners(seg))
    assert max(run.slot for run in routing.runs) < cs_array.OWNER_SLOTS
    joined = {(round(x / grid.x - grid.drain_x / grid.x), run.row) for run in routing.runs for x in run.vias}
    for net, column, rows in cs_array._groups(routing.places):
        assert any((column, row) in joined for row in rows), f"{net} in column {column} joins no run"


def test_one_slot_fewer_fails(product):
    grid = cs_array.pitch(product)
    grid.slots = grid.slots[:-1]
    with pytest.raises(cs_array.RouteError, match="needs 9 met2 slots, 8 are drawn"):
        cs_array.route_drains(grid, cs_array.units(product, 7))


def test_other_segmentations_are_refused(product, capsys):
    assert build.main(["--seg", "8", "unit_cell"]) == 1
    assert "SEG must be one of 4, 5, 6, 7, got 8" in capsys.readouterr().err
    with pytest.raises(tiler.TilerError, match="got 3"):
        cs_array.layout(product, 3)


def test_make_passes_seg_to_the_build():
    dry = subprocess.run(["make", "-n", "views", "SEG=4", "CELLS=cs_array"], cwd=ROOT, capture_output=True, text=True)
    assert dry.returncode == 0
    assert "-m veegrid.build --design design/dac10.toml --seg 4 cs_array" in dry.stdout


# the built GDS read back

@pytest.fixture(scope="module")
def built():
    if not (GDS / "cs_array.gds").is_file():
        pytest.fail("build/gds/cs_array.gds is missing; run make first")
    return GDS


def test_built_array_matches_the_tiler(product, built):
    assert faults(built, product, product["dac.thermometer_bits"]) == []


def edited(tmp_path, change):
    layout = db.Layout()
    layout.read(str(GDS / "cs_array.gds"))
    change(layout)
    layout.write(str(tmp_path / "cs_array.gds"))
    return tmp_path


def unit_instance(layout, name):
    core = layout.cell(cs_array.CORE)
    return next(inst for inst in core.each_inst() if inst.property(array.INSTANCE_NAME) == name)


def test_unit_moved_by_two_nm_fails(product, built, tmp_path):
    grid = cs_array.pitch(product)
    inner = next(unit.name for unit in tiler.placement(6, grid.x, grid.y) if max(unit.row, unit.column) < 8)

    def move(layout):
        unit_instance(layout, inner).transform(db.Trans(2, 0))
    found = faults(edited(tmp_path, move), product, 6)
    assert len(found) == 1 and found[0].startswith(f"{inner} is at")


def test_swapped_owners_fail(product, built, tmp_path):
    def swap(layout):
        first, second = unit_instance(layout, "u_k1_q0_0"), unit_instance(layout, "u_k2_q0_0")
        first.set_property(array.INSTANCE_NAME, "u_k2_q0_0")
        second.set_property(array.INSTANCE_NAME, "u_k1_q0_0")
    found = faults(edited(tmp_path, swap), product, 6)
    assert any(line.startswith("u_k1_q0_0 is at") for line in found)
    assert "the drain of u_k1_q0_0 is on the net of k2, not k1" in found


def test_port_label_on_another_owner_fails(product, built, tmp_path):
    def relabel(layout):
        top = layout.cell("cs_array")
        for index in layout.layer_indexes():
            for shape in top.shapes(index).each():
                if shape.is_text() and shape.text_string == "k2":
                    shape.text_string = "k1"
    found = faults(edited(tmp_path, relabel), product, 6)
    assert "the drain net k1 has 2 port labels, not 1" in found
    assert "the drain net k2 has 0 port labels, not 1" in found


def test_missing_unit_fails(product, built, tmp_path):
    found = faults(edited(tmp_path, lambda layout: unit_instance(layout, "u_b0_q1_0").delete()), product, 6)
    assert found == ["u_b0_q1_0 is not placed"]


def test_array_of_another_segmentation_fails(product, built):
    found = faults(built, product, 5)
    assert any(line.endswith("is no unit of SEG 5") for line in found)


def test_missing_or_garbled_gds_fails(product, tmp_path):
    with pytest.raises(ArrayError, match="no GDS for cell cs_array"):
        faults(tmp_path, product, 6)
    (tmp_path / "cs_array.gds").write_text("not a stream\n")
    with pytest.raises(ArrayError, match="not a GDS stream"):
        faults(tmp_path, product, 6)


def test_gds_without_units_fails(product, built, tmp_path):
    shutil.copy(GDS / "unit_cell.gds", tmp_path / "cs_array.gds")
    with pytest.raises(ArrayError, match="has no cell named cs_array"):
        faults(tmp_path, product, 6)
    assert array.main(["--gds-dir", str(tmp_path)]) == 2
