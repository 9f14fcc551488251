import itertools

import pytest

from veegrid import build, design
from veegrid.analysis import switch as study
from veegrid.analysis.coupling import BALANCE, DRIVE_MAX_FF, CouplingError, drive_coupling, drive_faults
from veegrid.analysis.figures import FigureError
from veegrid.blocks import switch
from veegrid.checks.logic import combinational, read_netlist, truth_faults

GOOD = design.DEFAULT_PATH.read_text()


@pytest.fixture(scope="module")
def product():
    return design.load()


# sizes

@pytest.mark.parametrize("name", switch.NAMES)
def test_devices_are_the_unit_cells_widened_by_the_cells_units(product, name):
    unit, size = product.values["unit_cell"], product.values[name]
    units = switch.units(name, product)
    assert size["cascode_w_um"] == pytest.approx(units * unit["cascode_w_um"])
    assert size["switch_w_um"] == pytest.approx(units * unit["switch_w_um"])
    assert (size["cascode_l_um"], size["switch_l_um"]) == (unit["cascode_l_um"], unit["switch_l_um"])


def test_units_of_each_cell(product):
    assert [switch.units(name, product) for name in switch.NAMES] == [16, 1, 2, 4, 8]
    assert [switch.units(switch.MSB, product, seg) for seg in (4, 5, 6, 7)] == [64, 32, 16, 8]
    assert [switch.units(name, product) for name in ("switch_bit4", "switch_bit5")] == [16, 32]


# sizes at every SEG

@pytest.mark.parametrize("name", switch.NAMES)
def test_the_rule_gives_exactly_the_sizing_files_tables(product, name):
    assert switch.widest_finger(product) == 4.0
    assert switch.widened(switch.units(name, product), product) == product.values[name]
    assert switch.sizes(name, product) == product.values[name]


# units: cascode W, fingers, switch W, fingers
WIDENED = {
    (4, "switch_msb"): (64.0, 16, 128.0, 32),
    (4, "switch_bit4"): (16.0, 4, 32.0, 8),
    (4, "switch_bit5"): (32.0, 8, 64.0, 16),
    (5, "switch_msb"): (32.0, 8, 64.0, 16),
    (5, "switch_bit4"): (16.0, 4, 32.0, 8),
    (7, "switch_msb"): (8.0, 2, 16.0, 4),
}


@pytest.mark.parametrize("seg, name", list(WIDENED))
def test_widths_at_other_segs(product, seg, name):
    cascode_w, cascode_fingers, switch_w, switch_fingers = WIDENED[seg, name]
    size = switch.sizes(name, product, seg)
    assert size == {"cascode_w_um": cascode_w, "cascode_l_um": 1.0, "cascode_fingers": cascode_fingers,
                    "switch_w_um": switch_w, "switch_l_um": 0.15, "switch_fingers": switch_fingers}
    devices = {device.name: device for device in switch.describe(name, product, seg).devices}
    assert (devices["M2"].w, devices["M2"].nf) == (cascode_w, cascode_fingers)
    assert (devices["M3"].w, devices["M3"].nf) == (devices["M4"].w, devices["M4"].nf) == (switch_w, switch_fingers)


def test_binary_cells_at_each_seg():
    assert switch.names(4)[1:] == [f"switch_bit{bit}" for bit in range(6)]
    assert switch.names(7) == ["switch_msb", "switch_bit0", "switch_bit1", "switch_bit2"]


@pytest.mark.parametrize("width, fingers", [(2.0, 8), (2.01, 10), (1.99, 8)])
def test_a_finger_just_past_the_widest_takes_two_more_switch_fingers(tmp_path, width, fingers):
    path = tmp_path / "dac10.toml"
    path.write_text(GOOD.replace("switch_w_um = 2.0\n", f"switch_w_um = {width}\n", 1))
    copy = design.load(path)
    assert copy["unit_cell.switch_w_um"] == width
    assert switch.widened(16, copy)["switch_fingers"] == fingers


@pytest.mark.parametrize("width, refused", [(0.84, False), (0.83, True)])
def test_widened_switch_finger_just_under_the_transistor_width_is_refused(tmp_path, width, refused):
    path = tmp_path / "dac10.toml"
    path.write_text(GOOD.replace("switch_w_um = 2.0\n", f"switch_w_um = {width}\n", 1))
    copy = design.load(path)
    if refused:
        with pytest.raises(ValueError, match="1 units give switch fingers of 0.415 um, below 0.42 um"):
            switch.widened(1, copy)
    else:
        assert switch.widened(1, copy)["switch_fingers"] == 2


@pytest.mark.parametrize("seg", [3, 8])
def test_seg_outside_4_to_7_is_refused(product, seg):
    with pytest.raises(ValueError, match=f"SEG must be one of 4, 5, 6, 7, got {seg}"):
        switch.sizes(switch.MSB, product, seg)
    with pytest.raises(ValueError, match=f"got {seg}"):
        build.describe(["switch_msb"], product, seg=seg)


@pytest.mark.parametrize("name, seg", [("switch_bit4", 6), ("switch_bit3", 7), ("switch_bit5", 5)])
def test_cell_that_does_not_exist_at_the_seg_is_refused(product, name, seg):
    with pytest.raises(build.BuildError, match=f"{name} does not exist at SEG {seg}; its switch cells are switch_msb, "):
        build.describe([name], product, seg=seg)
    with pytest.raises(ValueError, match=f"{name} does not exist at SEG {seg}"):
        switch.sizes(name, product, seg)


def test_make_builds_only_the_cells_of_its_seg(product):
    assert "switch_bit4" not in build.every_cell(product)
    assert "switch_bit3" in build.every_cell(product)
    assert [name for name in build.every_cell(product, 4) if name.startswith("switch_bit")][-1] == "switch_bit5"
    assert "switch_bit3" not in build.every_cell(product, 7)


def refused(tmp_path, old, new, match):
    path = tmp_path / "dac10.toml"
    path.write_text(GOOD.replace(old, new, 1))
    with pytest.raises(design.DesignError, match=match):
        design.load(path)


def test_odd_switch_fingers_are_refused(tmp_path):
    refused(tmp_path, "switch_fingers = 8", "switch_fingers = 7", r"switch_msb\.switch_fingers is 7")


def test_finger_just_under_the_transistor_width_is_refused(tmp_path):
    text = "[switch_bit0]\ncascode_w_um = 1.0\ncascode_l_um = 1.0\ncascode_fingers = 1\nswitch_w_um = 2.0"
    refused(tmp_path, text, text.replace("switch_w_um = 2.0", "switch_w_um = 0.83"), r"switch_bit0\.switch_w_um")
    path = tmp_path / "dac10.toml"
    path.write_text(GOOD.replace(text, text.replace("switch_w_um = 2.0", "switch_w_um = 0.84"), 1))
    assert design.load(path)["switch_bit0.switch_w_um"] == 0.84


def test_length_under_the_kits_minimum_is_refused(tmp_path):
    refused(tmp_path, "switch_l_um = 0.15\nswitch_fingers = 8", "switch_l_um = 0.149\nswitch_fingers = 8",
            r"switch_msb\.switch_l_um")


def test_missing_switch_key_is_refused(tmp_path):
    refused(tmp_path, "cascode_fingers = 4\n", "", r"missing key switch_msb\.cascode_fingers")


def test_msb_cell_is_built_at_another_seg(product):
    done, _ = build.describe(["switch_msb"], product, seg=5)
    cell, _ = done["switch_msb"]
    assert cell.name == "switch_msb"
    assert {device.name: device.nf for device in cell.devices} == {"M2": 8, "M3": 16, "M4": 16}


# function, from the LVS netlist of the gate and the extracted switch cells

def on_table(function, inputs):
    """Rows with clk high: inp follows function of the inputs and inn its complement."""
    rows = []
    for levels in itertools.product((0, 1), repeat=len(inputs)):
        named = dict(zip(inputs, levels))
        wanted = int(function(**named))
        held = {"clk": 1, "outp": 1, "outn": 1, "src": 0, "vb2": 1}
        rows.append([({**held, **named}, {"inp": wanted, "inn": 1 - wanted})])
    return rows


def msb_rule(row, previous_row, column):
    return row or (previous_row and column)


def test_gate_follows_its_truth_table():
    netlist = read_netlist(build.BUILD / "spice" / "aoi21.spice", "aoi21")
    assert truth_faults(netlist, combinational(["a1", "a2", "b"], lambda a1, a2, b: not (a1 and a2 or b))) == []
    assert truth_faults(netlist, combinational(["a1", "a2", "b"], lambda a1, a2, b: not (a1 or a2 or b)))


@pytest.fixture(scope="module")
def couplings():
    return study.coupling(switch.NAMES + ("unit_cell",))


def test_msb_cell_turns_on_for_row_or_previous_row_and_column(couplings):
    netlist = read_netlist(study.EXTRACTED / "switch_msb.spice", "switch_msb")
    assert truth_faults(netlist, on_table(msb_rule, ["row", "previous_row", "column"])) == []


def test_msb_cell_against_a_wrong_rule_fails(couplings):
    netlist = read_netlist(study.EXTRACTED / "switch_msb.spice", "switch_msb")
    wrong = on_table(lambda row, previous_row, column: row or column, ["row", "previous_row", "column"])
    assert truth_faults(netlist, wrong)


@pytest.mark.parametrize("name", switch.NAMES[1:])
def test_binary_cell_follows_its_data(couplings, name):
    netlist = read_netlist(study.EXTRACTED / f"{name}.spice", name)
    assert truth_faults(netlist, on_table(lambda data: data, ["data"])) == []
    assert truth_faults(netlist, on_table(lambda data: not data, ["data"]))


# drive coupling into vb2

def test_extracted_switch_cells_couple_alike_and_little(couplings):
    for name in switch.NAMES:
        assert drive_faults(name, couplings[name]) == []


def test_unit_cells_coupling_into_vb1_fails():
    values = drive_coupling(study.EXTRACTED / "unit_cell.spice", "unit_cell", "vb1")
    faults = drive_faults("unit_cell", values)
    assert any("inn couples" in fault for fault in faults) and any("apart" in fault for fault in faults)


@pytest.mark.parametrize("value, faulty", [(DRIVE_MAX_FF, False), (DRIVE_MAX_FF + 0.001, True)])
def test_coupling_at_and_just_past_its_limit(value, faulty):
    assert bool(drive_faults("cell", {"inp": value, "inn": value})) is faulty


@pytest.mark.parametrize("inp, inn", [(0.100, 0.106), (0.106, 0.100)])
def test_unequal_coupling_fails_in_both_orders(inp, inn):
    faults = drive_faults("cell", {"inp": inp, "inn": inn})
    assert len(faults) == 1 and "apart" in faults[0]


@pytest.mark.parametrize("inp, inn", [(0.100, 0.1052), (0.1052, 0.100)])
def test_coupling_just_inside_the_balance_passes(inp, inn):
    assert abs(inp - inn) <= BALANCE * max(inp, inn)
    assert drive_faults("cell", {"inp": inp, "inn": inn}) == []


def netlist(tmp_path, text):
    path = tmp_path / "cell.spice"
    path.write_text(text)
    return path


CARDS = ".subckt cell outp inp inn vb2 vss\nC1 inp vb2 1.2e-16\nC2 inn vb2 1.2e-16\nC3 vb2 vss 2e-15\n.ends cell\n"


def test_reads_each_drive(tmp_path):
    assert drive_coupling(netlist(tmp_path, CARDS), "cell") == pytest.approx({"inp": 0.12, "inn": 0.12})


def test_drive_without_a_capacitor_to_vb2_reads_zero(tmp_path):
    text = CARDS.replace("C2 inn vb2 1.2e-16", "C2 inn vss 1.2e-16")
    assert drive_coupling(netlist(tmp_path, text), "cell")["inn"] == 0.0


@pytest.mark.parametrize("text, match", [
    (None, "no extracted netlist"),
    (CARDS.replace(".subckt cell", ".subckt other"), "no .subckt cell"),
    (CARDS.replace(".ends cell\n", ""), "does not end"),
    (CARDS.replace("1.2e-16\nC2", "1.2x-16\nC2"), "not a number"),
    (CARDS.replace("C2 inn vb2 1.2e-16", "C2 inn"), "without a value"),
    (CARDS.replace("C2 inn vb2 1.2e-16\n", ""), "no capacitor on net inn"),
])
def test_missing_or_garbled_netlist_fails(tmp_path, text, match):
    path = tmp_path / "cell.spice" if text is None else netlist(tmp_path, text)
    with pytest.raises(CouplingError, match=match):
        drive_coupling(path, "cell")


# switch_msb on 16 unit sources

GOOD_FIGURES = {"margin_m1_mv": 280.0, "margin_m2_mv": 200.0, "margin_m3_mv": 270.0, "rout_mohm": 65.0,
                "rout_ac_mohm": 65.0, "hand_mohm": 60.0}


def test_bench_at_tt_holds_margins_and_the_hand_product(product):
    values = study.bench_figures(corners=["tt_27"])["tt_27"]
    assert study.bench_faults("tt_27", values, product["overdrive.source_margin_min_mv"]) == []
    assert values["cell_ua"] == pytest.approx(16 * product["dac.lsb_current_ua"], rel=0.05)


@pytest.mark.parametrize("name, value, faulty", [
    ("margin_m1_mv", 100.0, False), ("margin_m1_mv", 99.9, True),
    ("margin_m2_mv", 0.1, False), ("margin_m2_mv", 0.0, True),
    ("margin_m3_mv", 0.1, False), ("margin_m3_mv", -1.0, True),
    ("hand_mohm", 65.0 / 1.249, False), ("hand_mohm", 65.0 / 1.251, True),
    ("hand_mohm", 65.0 / 0.751, False), ("hand_mohm", 65.0 / 0.749, True),
    ("rout_ac_mohm", 65.0 / 1.0099, False), ("rout_ac_mohm", 65.0 / 1.0101, True),
    ("rout_ac_mohm", 65.0 / 0.9899, True),
])
def test_bench_figure_at_and_just_past_each_limit(name, value, faulty):
    values = {**GOOD_FIGURES, name: value}
    assert bool(study.bench_faults("tt_27", values, 100.0)) is faulty


def test_run_without_a_log_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(study, "_signoff", lambda *arguments: None)
    monkeypatch.setattr(study, "run_log", lambda config, corner: tmp_path / corner / "run.log")
    with pytest.raises(FigureError, match="wrote no run log"):
        study.bench_figures(corners=["tt_27"])


def test_garbled_log_fails(monkeypatch, tmp_path):
    log = tmp_path / "run.log"
    monkeypatch.setattr(study, "_signoff", lambda *arguments: log.write_text("margin_m1_mv = 283.5\nrout_mohm = nan\n"))
    monkeypatch.setattr(study, "run_log", lambda config, corner: log)
    with pytest.raises(FigureError, match="run.log"):
        study.bench_figures(corners=["tt_27"])


# the latch written while clk is high

@pytest.mark.parametrize("config, corner", [("signoff/dac10_ci.toml", "ff_m40"),
                                            ("signoff/dac10_crossings.toml", "sf_27")])
def test_open_latches_follow_their_input(couplings, tmp_path, config, corner):
    assert study.write_faults(config, corner, switch.NAMES, tmp_path) == []


def latch_deck(header, drivers):
    """The extracted latch, open, with d driven by drivers unit inverters in parallel from a step."""
    lines = ["* latch written while open", header.rstrip(),
             f".include {study.EXTRACTED / 'latch.spice'}", f".include {study.EXTRACTED / 'inverter.spice'}",
             "Vsupply vddd 0 1.8", "Vstep step 0 pwl(0 1.8 2n 1.8 2.1n 0)",
             "Xlatch d vddd q qn vddd 0 latch"]
    lines += [f"Xdrive{index} step d vddd 0 inverter" for index in range(drivers)]
    lines += [".meas tran q_end find v(q) at=4.9n", ".tran 10p 5n", ".end", ""]
    return "\n".join(lines)


@pytest.mark.parametrize("drivers, written", [(switch.DATA_DRIVERS, True), (1, False)])
def test_one_unit_inverter_cannot_write_the_open_latch_at_ff_m40(tmp_path, drivers, written):
    from veegrid.analysis import logic
    logic.extract(["latch", "inverter"])
    header = logic.signoff_header(logic.CONFIG, "ff_m40")
    q = logic.run(latch_deck(header, drivers), ["q_end"], tmp_path)["q_end"]
    assert (not logic.off_level(q, 1)) is written
