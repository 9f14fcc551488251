import dataclasses

import numpy as np
import pytest

from veegrid import design
from veegrid.analysis import corners
from veegrid.analysis import driver as bench
from veegrid.analysis.figures import FigureError
from veegrid.blocks import logic
from veegrid.checks.logic import latch_table, read_netlist, truth_faults
from veegrid.layout import logic as row
from veegrid.layout.rules import RULE

from test_design import GOOD, write

SUPPLY = bench.SUPPLY_V


@pytest.fixture(scope="module")
def product():
    return design.load()


# synthetic waveforms: clk rises at 5 and 10 ns; for d rising, inp rises from 5.3 ns over
# 0.2 ns and inn falls from 5.4 ns over 0.4 ns, which cross at 5.4667 ns and 1.5 V with 200 ps of
# skew; for d falling, inp falls first, so the crossing is lowered to 0.45 V at 10.55 ns and the
# skew is -100 ps

def ramp(time, start, length, rising):
    share = np.clip((time - start) / length, 0, 1)
    return SUPPLY * (share if rising else 1 - share)


def waves(inn_falls_from=5.4e-9, inn_falls_over=0.4e-9):
    time = np.linspace(0, 12.5e-9, 12501)
    clock = np.interp(time, [0, 2.5e-9, 2.6e-9, 5e-9, 5.1e-9, 7.5e-9, 7.6e-9, 10e-9, 10.1e-9],
                      [SUPPLY, SUPPLY, 0, 0, SUPPLY, SUPPLY, 0, 0, SUPPLY])
    inp = ramp(time, 5.3e-9, 0.2e-9, True) - SUPPLY + ramp(time, 10.4e-9, 0.2e-9, False)
    inn = ramp(time, inn_falls_from, inn_falls_over, False) + ramp(time, 10.5e-9, 0.2e-9, True)
    tail = 0.95 - 0.05 * np.exp(-(((time - 5.47e-9) / 50e-12) ** 2))
    return {"time": time, "clk": clock, "inp": inp, "inn": inn, "tail": tail}


def test_known_crossing_and_skew_with_the_rising_output_ahead():
    found = bench.measure(waves())["d_rises"]
    assert found["crossing_v"] == pytest.approx(1.5, abs=1e-3)
    assert found["skew_ps"] == pytest.approx(200, abs=0.5)
    assert found["clk_to_crossing_ps"] == pytest.approx(5466.7 - 5050, abs=0.5)
    assert found["clk_to_rise_ps"] == pytest.approx(350, abs=0.5)
    assert found["tail_fall_mv"] == pytest.approx(50, abs=0.5)


def test_known_crossing_and_skew_with_the_falling_output_ahead():
    found = bench.measure(waves())["d_falls"]
    assert found["crossing_v"] == pytest.approx(0.45, abs=1e-3)
    assert found["skew_ps"] == pytest.approx(-100, abs=0.5)
    assert found["clk_to_crossing_ps"] == pytest.approx(10550 - 10050, abs=0.5)


def test_outputs_that_never_cross_fail():
    with pytest.raises(FigureError, match="inp and inn do not cross"):
        bench.measure(waves(inn_falls_from=20e-9))


def test_crossing_after_the_half_period_fails():
    with pytest.raises(FigureError, match="cross at .* after"):
        bench.measure(waves(inn_falls_from=7.6e-9, inn_falls_over=0.2e-9))


def test_output_that_moves_before_the_clock_edge_fails():
    early = waves()
    early["inp"] = np.roll(early["inp"], -600)
    with pytest.raises(FigureError, match="inp is .* not at level 0"):
        bench.measure(early)


def test_ngspice_crossing_that_disagrees_fails():
    found = bench.measure(waves())
    assert found["d_rises"]["crossing_v"] == pytest.approx(1.5, abs=1e-3)
    with pytest.raises(FigureError, match="ngspice puts the crossing"):
        bench.measure(waves(), {"d_rises_cross_ps": 5466.7 + 10, "d_falls_cross_ps": 10550.0})
    assert bench.measure(waves(), {"d_rises_cross_ps": 5466.7, "d_falls_cross_ps": 10550.0})


def test_designed_crossing_from_the_pair():
    assert bench.designed_crossing(0.95, 0.985) == pytest.approx(SUPPLY - 0.1 - 0.035)


# run output

HEADER = "time v(clk) v(inp) v(inn) v(tail)\n"


@pytest.mark.parametrize("text, match", [
    (None, "no waveforms"),
    ("", "is empty"),
    ("time v(clk) v(inp) v(tail)\n0 0 0 0\n1e-12 0 0 0\n", "not time v"),
    (HEADER + "0 0 0 1.8 0.9\n1e-12 0 x 1.8 0.9\n", "not a number"),
    (HEADER + "0 0 0 1.8 0.9\n", "at least two points"),
    (HEADER + "0 0 0 1.8 0.9\n1e-12 0 0 1.8\n", "not a number|columns"),
    (HEADER + "0 0 0 1.8 0.9\n0 0 0 1.8 0.9\n", "does not rise"),
    (HEADER + "0 0 0 1.8 0.9\n1e-12 0 nan 1.8 0.9\n", "not finite"),
])
def test_missing_or_garbled_waveforms_fail(tmp_path, text, match):
    path = tmp_path / "waves.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(FigureError, match=match):
        bench.read_waves(path)


def test_waveforms_read_back_by_name(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text(HEADER + "0 0 0.1 1.8 0.9\n1e-12 1.8 0.2 1.7 0.95\n")
    found = bench.read_waves(path)
    assert list(found["inn"]) == [1.8, 1.7] and list(found["tail"]) == [0.9, 0.95]


PRINTS = ["d_rises_cross_ps = 5400", "d_falls_cross_ps = 10500", "tail_one_v = 0.95", "tail_both_v = 0.98"]


@pytest.mark.parametrize("prints, match", [(PRINTS[:1], "not printed: d_falls_cross_ps"),
                                           (PRINTS, "no waveforms"),
                                           (PRINTS[:3] + ["tail_both_v = nan"], "not a finite number")])
def test_run_output_that_is_missing_or_garbled_fails(tmp_path, prints, match):
    deck = "\n".join(["* stand-in", "V1 a 0 1", "R1 a 0 1k", ".control", "op"]
                     + [f"echo {line}" for line in prints] + [".endc", ".end", ""])
    with pytest.raises(FigureError, match=match):
        bench.run(tmp_path, deck)


# hand check

LOGIC = {"latch_qn_fall_ps": 200.0, "latch_q_fall_ps": 150.0, "inverter_rise_ps": 75.0}


def test_hand_delay_scales_the_logic_study_by_load(product):
    load = bench.load_of(product)
    assert (load.units, load.w_um, load.tail_ua) == (16, 32.0, 160.0)
    latch_load = (0.42 + 6.72) / (4 * 1.26)
    effort = (32 / 6.72) / (4 * 1.26 / 0.84)
    assert bench.hand_rise_ps(LOGIC, product, load, "d_rises") == pytest.approx(200 * latch_load + 75 * effort)
    assert bench.hand_rise_ps(LOGIC, product, load, "d_falls") == pytest.approx(150 * latch_load + 75 * effort)


@pytest.mark.parametrize("scale, passes", [(1.2, True), (0.8, True), (2.0, False), (0.5, False)])
def test_hand_check_catches_a_factor_of_two(product, scale, passes):
    load = bench.load_of(product)
    found = {name: {"clk_to_rise_ps": scale * bench.hand_rise_ps(LOGIC, product, load, name)}
             for name in bench.EDGES}
    if passes:
        assert bench.hand_check(found, LOGIC, product, load)
    else:
        with pytest.raises(FigureError, match="outside"):
            bench.hand_check(found, LOGIC, product, load)


def test_hand_check_catches_swapped_edges(product):
    load = bench.load_of(product)
    found = {"d_rises": {"clk_to_rise_ps": bench.hand_rise_ps(LOGIC, product, load, "d_rises")},
             "d_falls": {"clk_to_rise_ps": bench.hand_rise_ps(LOGIC, product, load, "d_falls") + 2500}}
    with pytest.raises(FigureError, match="d_falls"):
        bench.hand_check(found, LOGIC, product, load)


# deck

def test_deck_refuses_a_driver_port_it_does_not_drive(tmp_path):
    netlists = {}
    for cell, ports in ((logic.DRIVER, "d clk inp inn enable vddd vss"), ("inverter", "a y vddd vss")):
        netlists[cell] = tmp_path / f"{cell}.spice"
        netlists[cell].write_text(f".subckt {cell} {ports}\n.ends\n")
    with pytest.raises(FigureError, match="does not drive enable"):
        bench.deck("* header\n", netlists, bench.Load(16, 2.0, 0.15, 160.0, 1.2885))


# the extracted driver at tt_27

def test_extracted_driver_crosses_above_the_designed_point_at_tt(product, tmp_path):
    netlists = bench.extract([logic.DRIVER, "inverter"])
    header = corners.corner_header("tt_27", bench.ROOT / bench.CONFIG)
    load = bench.load_of(product)
    designed, found = bench.run(tmp_path, bench.deck(header, netlists, load))
    assert SUPPLY / 2 < designed < SUPPLY
    assert all(figures["crossing_v"] > designed for figures in found.values())
    assert all(figures["skew_ps"] > 0 for figures in found.values())


# sizing file

@pytest.mark.parametrize("old, new, match", [
    ("output_pfet_fingers = 8\n", "", r"missing key driver\.output_pfet_fingers"),
    ("output_pfet_fingers = 8", "output_pfet_fingers = 8.5", "expected a whole number"),
    ("output_nfet_w_um = 0.42", "output_nfet_w_um = 0.4", "fingers below 0.42 um"),
    ("output_pfet_fingers = 8", "output_pfet_fingers = 20", "fingers below 0.42 um"),
    ("output_nfet_w_um = 0.42\noutput_nfet_fingers = 1", "output_nfet_w_um = 3.78\noutput_nfet_fingers = 9",
     "nfets stand under the pfets"),
    ("output_nfet_w_um = 0.42", "output_nfet_w_um = -0.42", r"driver\.output_nfet_w_um: must be positive"),
])
def test_driver_sizes_are_refused(tmp_path, old, new, match):
    assert old in GOOD
    with pytest.raises(design.DesignError, match=match):
        design.load(write(tmp_path, GOOD.replace(old, new)))


# cell

def test_driver_follows_the_latch_table_on_its_outputs(product, tmp_path):
    cell = logic.describe(logic.DRIVER, product)
    assert cell.port_names() == ["d", "clk", "inp", "inn", "vddd", "vss"]
    path = tmp_path / "driver.spice"
    path.write_text(cell.spice())
    renamed = [[(inputs, {"inp": wanted["q"], "inn": wanted["qn"]}) for inputs, wanted in steps]
               for steps in latch_table()]
    netlist = read_netlist(path, logic.DRIVER)
    assert truth_faults(netlist, renamed) == []
    swapped = [[(inputs, {"inp": wanted["qn"]}) for inputs, wanted in steps] for steps in latch_table()]
    assert truth_faults(netlist, swapped)


def test_driver_sits_on_the_row_with_its_outputs_on_met1(product):
    _, drawn = logic.layout(logic.DRIVER, product)
    assert drawn.boundary.height == row.ROW_HEIGHT
    labels = {text: (layer, box) for text, layer, box, _, _ in drawn.labels}
    assert labels["vss"][1].y0 == 0 and labels["vddd"][1].y1 == row.ROW_HEIGHT
    assert labels["inp"][0] == labels["inn"][0] == "m1"


def test_driver_pads_at_one_height_keep_poly_spacing(product):
    _, drawn = logic.layout(logic.DRIVER, product)
    pads = sorted((box.y0, box.x0, box.x1) for layer, box in drawn.shapes
                  if layer == "poly" and round(box.width, 3) == row.PAD_WIDTH and round(box.height, 3) == row.PAD_HEIGHT)
    gaps = [right[1] - left[2] for left, right in zip(pads, pads[1:]) if left[0] == right[0]]
    assert len(pads) == 21 and min(gaps) >= RULE["poly.2"] - 1e-9


def test_jog_across_another_nets_track_is_refused(product):
    cell = logic.describe("latch", product)
    cell.devices = [dataclasses.replace(device, w=1.68) if device.name == "MP0" else device for device in cell.devices]
    with pytest.raises(ValueError, match="the met1 of"):
        row.draw(cell, logic.PLANS["latch"])
