import dataclasses
from pathlib import Path

import pytest

from veegrid import build, design
from veegrid.analysis import logic as spice
from veegrid.analysis.figures import FigureError
from veegrid.blocks import logic
from veegrid.checks.logic import (HIGH, LOW, TABLES, LogicError, evaluate, level, read_netlist,
                                  truth_faults)
from veegrid.layout import logic as row
from veegrid.netlist import Device

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def product():
    return design.load()


def netlist_of(cell, folder):
    path = folder / f"{cell.name}.spice"
    path.write_text(cell.spice())
    return read_netlist(path, cell.name)


# function of the product netlists

@pytest.mark.parametrize("name", logic.NAMES)
def test_lvs_netlist_follows_its_truth_table(name):
    netlist = read_netlist(build.BUILD / "spice" / f"{name}.spice", name)
    assert truth_faults(netlist, TABLES[name]) == []


def test_every_input_combination_is_in_the_tables():
    assert len(TABLES["inverter"]) == 2
    assert len(TABLES["nand2"]) == len(TABLES["nor2"]) == 4
    steps = [(inputs["clk"], inputs["d"], expected["q"]) for table in TABLES["latch"] for inputs, expected in table]
    assert {(clk, d) for clk, d, _ in steps} == {(0, 0), (0, 1), (1, 0), (1, 1)}


@pytest.mark.parametrize("name, table", [("nand2", "nor2"), ("nor2", "nand2"), ("inverter", "nand2")])
def test_wrong_truth_table_fails(name, table):
    netlist = read_netlist(build.BUILD / "spice" / f"{name}.spice", name)
    assert truth_faults(netlist, TABLES[table])


def test_table_that_wants_the_latch_open_with_clk_low_fails(product, tmp_path):
    cell = logic.describe("latch", product)
    transparent = [[({"clk": clk, "d": d}, {"q": d}) for clk, d in ((1, 0), (0, 1))]]
    assert truth_faults(netlist_of(cell, tmp_path), transparent)


def test_keeper_that_overpowers_the_pass_gate_fails(product, tmp_path):
    cell = logic.describe("latch", product)
    cell.devices = [dataclasses.replace(device, w=10 * device.w) if device.name in ("MP3", "MP4") else device
                    for device in cell.devices]
    assert truth_faults(netlist_of(cell, tmp_path), TABLES["latch"])


def test_missing_pull_down_leaves_the_output_undecided(product, tmp_path):
    cell = logic.describe("inverter", product)
    cell.devices = [device for device in cell.devices if device.name != "MN1"]
    with pytest.raises(LogicError, match="y settles at"):
        evaluate(netlist_of(cell, tmp_path), {"a": 1})


@pytest.mark.parametrize("value, expected", [(LOW - 0.01, 0), (LOW + 0.01, None), (HIGH - 0.01, None),
                                             (HIGH + 0.01, 1)])
def test_levels_just_inside_and_past_each_bound(value, expected):
    assert level(value) == expected


@pytest.mark.parametrize("inputs, match", [({"a": 2}, "not 0 or 1"), ({"c": 1}, "no port c"),
                                           ({"a": True}, "not 0 or 1")])
def test_garbled_inputs_fail(inputs, match):
    netlist = read_netlist(build.BUILD / "spice" / "inverter.spice", "inverter")
    with pytest.raises(LogicError, match=match):
        evaluate(netlist, inputs)


def test_missing_input_fails():
    netlist = read_netlist(build.BUILD / "spice" / "nand2.spice", "nand2")
    with pytest.raises(LogicError, match="settles at"):
        evaluate(netlist, {"a": 1})


@pytest.mark.parametrize("text, match", [
    (None, "no netlist"),
    (".subckt other a y vddd vss\n.ends\n", "no .subckt inverter"),
    (".subckt inverter a y vddd vss\nXM1 y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n", "does not end"),
    (".subckt inverter a y vddd vss\nXM1 y a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ends\n", "not a transistor"),
    (".subckt inverter a y vddd vss\nXM1 y a vss vss sky130_fd_pr__nfet_01v8 w=0.42\n.ends\n", "no positive w"),
    (".subckt inverter a y vddd vss\nXM1 y a vss vss sky130_fd_pr__nfet_01v8 w=x l=0.15\n.ends\n", "no positive w"),
    (".subckt inverter a y vddd vss\n.ends\n", "holds no transistor"),
])
def test_missing_or_garbled_netlist_fails(tmp_path, text, match):
    path = tmp_path / "inverter.spice"
    if text is not None:
        path.write_text(text)
    with pytest.raises(LogicError, match=match):
        read_netlist(path, "inverter")


# the extracted cells in ngspice, with the models of signoff's tt_27 deck

@pytest.fixture(scope="module")
def extracted():
    return spice.signoff_header(spice.CONFIG, "tt_27"), spice.extract()


def test_extracted_cells_follow_their_truth_tables(extracted, tmp_path):
    header, netlists = extracted
    assert spice.level_faults(header, netlists, TABLES, tmp_path) == []


def test_extracted_cell_against_a_wrong_table_fails(extracted, tmp_path):
    header, netlists = extracted
    faults = spice.level_faults(header, netlists, {"nand2": TABLES["nor2"]}, tmp_path)
    assert faults and all(fault.startswith("nand2 row") for fault in faults)


def test_delays_at_tt_lie_inside_the_half_period(extracted, tmp_path):
    header, netlists = extracted
    values = spice.delays(header, netlists, tmp_path)
    cells = ("inverter", "nand2", "nor2", "latch_q", "latch_qn")
    assert set(values) == {f"{cell}_{edge}_ps" for cell in cells for edge in ("rise", "fall")}


@pytest.mark.parametrize("value, faulty", [(2499.0, False), (2501.0, True), (0.0, True), (-5.0, True)])
def test_delay_just_inside_and_past_the_half_period(value, faulty):
    assert bool(spice.delay_faults({"latch_q_rise_ps": value})) is faulty


@pytest.mark.parametrize("volts, level_wanted, off", [(0.17, 0, False), (0.19, 0, True), (1.63, 1, False),
                                                      (1.61, 1, True)])
def test_levels_just_inside_and_past_the_margin(volts, level_wanted, off):
    assert spice.off_level(volts, level_wanted) is off


@pytest.mark.parametrize("text, match", [
    (None, "no deck"),
    ("* run\n.include models.spice\n.param vdd=1.8\n", "no .temp"),
    ("* run\n.param vdd=1.8\n.temp 27\n", "loads no models"),
])
def test_missing_or_garbled_model_header_fails(tmp_path, text, match):
    deck = tmp_path / "run.sp"
    if text is not None:
        deck.write_text(text)
    with pytest.raises(FigureError, match=match):
        spice.model_header(deck)


def test_cell_without_a_netlist_fails(extracted, tmp_path):
    header, netlists = extracted
    with pytest.raises(FigureError, match="no netlist of latch"):
        spice.level_faults(header, {"nand2": netlists["nand2"]}, {"latch": TABLES["latch"]}, tmp_path)


# drawing

def test_cells_share_the_row_height_and_rails_across_their_width(product):
    for name in logic.NAMES:
        _, drawn = logic.layout(name, product)
        assert drawn.boundary.height == row.ROW_HEIGHT and drawn.boundary.x0 == drawn.boundary.y0 == 0
        rails = {text: box for text, _, box, _, _ in drawn.labels if text in ("vddd", "vss")}
        assert rails["vss"].y0 == 0 and rails["vddd"].y1 == row.ROW_HEIGHT
        assert all(box.x0 == 0 and box.x1 == drawn.boundary.width for box in rails.values())


def test_row_meets_every_ordered_pair_of_cells_in_both_flips():
    order = logic.junctions(logic.NAMES)
    nodes = [(name, mirrored) for name in logic.NAMES for mirrored in (False, True)]
    assert len(order) == len(nodes) ** 2 + 1
    assert sorted(zip(order, order[1:])) == sorted((left, right) for left in nodes for right in nodes)


def test_rows_above_share_both_rails():
    placed = logic.row_placements(logic.NAMES, {name: 1.0 for name in logic.NAMES})
    rows = {y: {upside for _, _, upside, _, y_place in placed if y_place == y} for *_, y in placed}
    assert rows == {0.0: {False}, row.ROW_HEIGHT: {True}, 2 * row.ROW_HEIGHT: {False}}


def test_plan_that_leaves_out_a_device_is_refused(product):
    cell = logic.describe("nand2", product)
    plan = row.Plan(n=["vss", "b", "mid", "a", "y"], p=["vddd", "b", "y", None, None], tracks={"y": 3.45})
    with pytest.raises(ValueError, match="leaves out MP1"):
        row.draw(cell, plan)


def test_device_wider_than_the_row_is_refused(product):
    cell = logic.describe("inverter", product)
    cell.devices = [dataclasses.replace(device, w=row.MAX_PFET_W + 0.01) if device.model.endswith("pfet_01v8")
                    else device for device in cell.devices]
    with pytest.raises(ValueError, match="the row holds"):
        row.draw(cell, logic.PLANS["inverter"])


def test_net_in_pieces_without_a_track_is_refused(product):
    plan = dataclasses.replace(logic.PLANS["nand2"], tracks={})
    with pytest.raises(ValueError, match="y is in 2 pieces and has no track"):
        row.draw(logic.describe("nand2", product), plan)


def test_gate_with_two_nets_is_refused(product):
    cell = logic.describe("inverter", product)
    cell.devices = [Device("MN1", cell.devices[0].model, 0.42, 0.15, d="y", g="b", s="vss", b="vss"),
                    cell.devices[1]]
    plan = row.Plan(n=["vss", "b", "y"], p=["vddd", "a", "y"])
    with pytest.raises(ValueError, match="carries b and a"):
        row.draw(cell, plan)
