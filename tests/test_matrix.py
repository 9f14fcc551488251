import re

import numpy as np
import pytest

from veegrid.analysis import matrix
from veegrid.analysis.figures import FigureError
from veegrid.analysis.driver import read_waves
from veegrid.analysis.matrix import (Bench, Margin, MatrixError, agreement_faults, current_faults, least, margins,
                                     msb_codes, read_points, spice_states, transitions)
from veegrid.blocks import switch_matrix

BENCH = Bench(seg=6, lsb_ua=10.0, load_ohm=50.0, vb2_v=1.45)
SUPPLY = matrix.SUPPLY_V


# codes: printed operating points

def points_file(path, vectors, rows):
    lines = []
    for row in rows:
        lines.append(" ".join(["v(outp)"] + vectors))
        lines.append(" ".join(f"{value:.8e}" for value in [row[0]] + row))
    path.write_text("\n".join(lines) + "\n")
    return path


def test_points_are_read_one_per_code(tmp_path):
    vectors = ["v(outp)", "v(xdut.xcell1_inp)"]
    path = points_file(tmp_path / "codes.txt", vectors, [[1.8, 0.0], [1.792, 1.8]])
    points = read_points(path, vectors, 2)
    assert points[1] == {"v(outp)": 1.792, "v(xdut.xcell1_inp)": 1.8}


def test_missing_points_file_fails(tmp_path):
    with pytest.raises(MatrixError, match="no operating points"):
        read_points(tmp_path / "codes.txt", ["v(outp)"], 1)


@pytest.mark.parametrize("edit, match", [
    (lambda text: text.replace("1.79200000e+00", "1.79z"), "not a number"),
    (lambda text: text.replace("v(xdut.xcell1_inp)", "v(xdut.xcell2_inp)"), "not the vectors"),
    (lambda text: "\n".join(text.splitlines()[:3]), "holds 3 lines"),
    (lambda text: text.replace("1.79200000e+00", "nan"), "one finite value"),
])
def test_garbled_points_file_fails(tmp_path, edit, match):
    vectors = ["v(outp)", "v(xdut.xcell1_inp)"]
    path = points_file(tmp_path / "codes.txt", vectors, [[1.8, 0.0], [1.792, 1.8]])
    path.write_text(edit(path.read_text()))
    with pytest.raises(MatrixError, match=match):
        read_points(path, vectors, 2)


# codes: states against the code check, and the hand check of outp

def cell_nodes():
    return {name: (f"{name}_inp", f"{name}_inn") for name in ("cell1", "cell2", "bit0")}


def point(on, inp_high=SUPPLY, inn_low=0.0):
    values = {}
    for name, (inp, inn) in cell_nodes().items():
        values[inp], values[inn] = (inp_high, inn_low) if name in on else (0.0, SUPPLY)
    return values


def test_states_that_match_the_code_check_agree():
    points = [point(set()), point({"cell1"}), point({"cell1", "cell2"})]
    table, undecided = spice_states(points, cell_nodes())
    logic = {0: set(), 16: {"cell1"}, 32: {"cell1", "cell2"}}
    assert agreement_faults([0, 16, 32], table, undecided, logic) == []


@pytest.mark.parametrize("spice_on, logic_on, where", [({"cell1", "cell2"}, {"cell1"}, "ngspice"),
                                                       ({"cell1"}, {"cell1", "cell2"}, "the code check")])
def test_disagreement_with_the_code_check_fails(spice_on, logic_on, where):
    table, undecided = spice_states([point(spice_on)], cell_nodes())
    faults = agreement_faults([16], table, undecided, {16: logic_on})
    assert faults == [f"code 16: cell2 is on in {where} alone"]


@pytest.mark.parametrize("inp, expected", [(SUPPLY * 0.9 + 0.001, []), (SUPPLY * 0.9 - 0.001, ["cell1"])])
def test_drive_just_inside_and_just_off_its_rail(inp, expected):
    table, undecided = spice_states([point({"cell1"}, inp_high=inp)], cell_nodes())
    assert [cell.split()[0] for cell in undecided[0]] == expected
    faults = agreement_faults([16], table, undecided, {16: {"cell1"}})
    assert bool(faults) == bool(expected)


def outp_points(currents_ua):
    return [{"v(outp)": SUPPLY - current * 1e-6 * BENCH.load_ohm} for current in currents_ua]


def test_outp_current_at_the_hand_value_passes():
    codes = msb_codes(6)
    assert current_faults(codes, outp_points([value * 160.0 for value in range(64)]), BENCH) == []


@pytest.mark.parametrize("share, fails", [(0.0299, False), (0.0301, True)])
def test_outp_current_just_inside_and_past_the_tolerance(share, fails):
    codes = msb_codes(6)[:33]
    currents = [value * 160.0 for value in range(33)]
    currents[32] *= 1 + share
    assert bool(current_faults(codes, outp_points(currents), BENCH)) == fails


@pytest.mark.parametrize("currents", [[value * 320.0 for value in range(64)], [value * 80.0 for value in range(64)],
                                      [(63 - value) * 160.0 for value in range(64)]],
                         ids=["twice", "half", "outp_and_outn_swapped"])
def test_outp_current_off_by_a_factor_or_swapped_fails(currents):
    faults = current_faults(msb_codes(6), outp_points(currents), BENCH)
    assert len(faults) >= 62


# codes: the deck

def extracted(tmp_path, seg=6, leave_out=()):
    ports = " ".join(port.name for port in switch_matrix.ports(seg))
    lines = ["* switch_matrix, extracted by Magic", f".subckt {switch_matrix.NAME} {ports}"]
    for name in matrix.cell_names(seg):
        for drive in ("inp", "inn", "on"):
            net = f"x{name}_{drive}"
            if net not in leave_out:
                lines.append(f"X{len(lines)} {net} vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15")
    lines_and_clocks = [line for line in matrix.line_levels(seg, 0) if not line.startswith("x")]
    lines_and_clocks += sorted({clock for clocks in matrix.line_clocks(seg).values() for clock in clocks})
    for net in lines_and_clocks:
        lines.append(f"X{len(lines)} {net} vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15")
    lines += [".ends", ""]
    path = tmp_path / "switch_matrix.spice"
    path.write_text("\n".join(lines))
    return path


def test_codes_deck_steps_the_msb_codes_with_clk_held_high(tmp_path):
    path = extracted(tmp_path)
    deck, vectors = matrix.codes_deck("* models", path, BENCH, matrix.nodes_of(path))
    assert deck.count("\nop\n") == 64
    assert "Vclk clk 0 1.8" in deck and "set num_threads=1" in deck
    assert "Ik63 k63 0 160u" in deck and "Ib3 b3 0 80u" in deck and "Vvb2 vb2 0 1.45" in deck
    assert "Routp vdda outp 50" in deck and "Routn vdda outn 50" in deck
    assert not re.search(r"alter vd[0-3] ", deck)
    assert len(vectors) == 2 + 2 * 67 and "v(xdut.xcell63_inp)" in vectors


def test_extracted_netlist_without_a_cell_net_fails(tmp_path):
    path = extracted(tmp_path, leave_out={"xcell17_inn"})
    with pytest.raises(MatrixError, match="no net xcell17_inn"):
        matrix.codes_deck("* models", path, BENCH, matrix.nodes_of(path))


def test_missing_extracted_netlist_fails(tmp_path):
    with pytest.raises(MatrixError, match="no extracted netlist"):
        matrix.nodes_of(tmp_path / "switch_matrix.spice")
    for run in ("codes", "settle"):
        assert matrix.main([run, "--netlist", str(tmp_path / "switch_matrix.spice")]) == 1


# settle: the sequence and the stimulus

def test_transitions_cross_full_scale_and_every_row_boundary():
    sequence = transitions(6)
    steps = set(zip(sequence, sequence[1:]))
    assert {(0, 1023), (1023, 0), (511, 512), (512, 511)} <= steps
    for boundary in range(8, 64, 8):
        assert ((boundary << 4) - 1, boundary << 4) in steps
    assert len(transitions(4)) == 3 + 3 * 3 and len(transitions(7)) == 3 + 3 * 15


def test_settle_deck_writes_clk_the_latch_clocks_the_lines_and_the_d_inputs(tmp_path):
    path = extracted(tmp_path)
    sequence = transitions(6)
    deck, probes = matrix.settle_deck("* models", path, BENCH, matrix.nodes_of(path), sequence)
    assert "Vclk clk 0 pulse(1.8 0 2.5n 0.1n 0.1n 2.4n 5n)" in deck
    assert f".tran 1p {(len(sequence) - 0.5) * 5:g}n 0 10p" in deck and "set num_threads=1" in deck
    assert probes[0] == "clk"
    assert {"xdut.clk7", "xdut.clkb", "xdut.row6", "xdut.col6", "xdut.bit3", "xdut.xcell63_on",
            "xdut.xbit0_on"} <= set(probes)
    assert len(probes) == 1 + 9 + 7 + 7 + 4 + 67


def test_data_changes_on_the_falling_edge_of_clk():
    source = matrix.data_source(9, [0, 1023, 0])
    assert source == "Vd9 d9 0 pwl(0 0 2.5n 0 2.6n 1.8 7.5n 1.8 7.6n 0)"


# settle: margins from synthetic waveforms

SEG = 4
PERIOD_PS = 5000
CLOCK_TREE_PS = 200
RAMP_PS = 50


def synthetic(sequence, delays):
    """1 ps waveforms: clk and the latch clocks from a high start, each line ramping to its new
    level delays.get(line, 300) ps after each falling edge of clk."""
    stop = int((len(sequence) - 0.5) * PERIOD_PS)
    time = np.arange(stop + 1) * 1e-12
    waves = {"time": time}

    def clock(delay):
        wave = np.full(time.size, SUPPLY)
        for index in range(1, len(sequence) + 1):
            fall, rise = (index - 0.5) * PERIOD_PS + delay, index * PERIOD_PS + delay
            ps = time * 1e12
            wave = np.where((ps >= fall) & (ps < fall + 100), SUPPLY * (1 - (ps - fall) / 100), wave)
            wave = np.where((ps >= fall + 100) & (ps < rise), 0.0, wave)
            wave = np.where((ps >= rise) & (ps < rise + 100), SUPPLY * (ps - rise) / 100, wave)
        return wave

    waves["clk"] = clock(0)
    for name in ["clk0", "clk1", "clk2", "clk3", "clkb"]:
        waves[name] = clock(CLOCK_TREE_PS)
    for line in matrix.line_clocks(SEG):
        levels = [matrix.line_levels(SEG, code)[line] for code in sequence]
        wave = np.full(time.size, SUPPLY * levels[0])
        for index in range(1, len(sequence)):
            start = (index - 0.5) * PERIOD_PS + delays.get((line, index), delays.get(line, 300))
            ps = time * 1e12
            before, after = SUPPLY * levels[index - 1], SUPPLY * levels[index]
            ramp = before + (after - before) * np.clip((ps - start) / RAMP_PS, 0, 1)
            wave = np.where(ps >= start, ramp, wave)
        waves[line] = wave
    return waves


# with a linear ramp, a line is within 10 % of its rail 0.9 ramp after it starts, and the latch
# clock crosses mid-supply half its edge after the clock tree's delay
EDGE_AFTER_FALL_PS = PERIOD_PS / 2 + CLOCK_TREE_PS + 50
SETTLED_AFTER_START_PS = 0.9 * RAMP_PS


def test_synthetic_lines_settle_with_the_expected_margin():
    sequence = transitions(SEG)
    found = margins(synthetic(sequence, {}), SEG, sequence)
    worst = least(found)
    assert worst.margin_ps == pytest.approx(EDGE_AFTER_FALL_PS - 300 - SETTLED_AFTER_START_PS, abs=0.5)
    assert {margin.transition for margin in found} == set(range(1, len(sequence)))


@pytest.mark.parametrize("late_ps, fails", [(-1, False), (1, True)])
def test_line_settling_just_before_and_just_after_the_edge(late_ps, fails):
    sequence = transitions(SEG)
    delay = EDGE_AFTER_FALL_PS - SETTLED_AFTER_START_PS + late_ps
    waves = synthetic(sequence, {("xcell4_on", 4): delay})
    if fails:
        with pytest.raises(MatrixError, match=r"transition 4 \(255 to 256\): xcell4_on has not settled"):
            margins(waves, SEG, sequence)
    else:
        worst = least(margins(waves, SEG, sequence))
        assert (worst.line, worst.transition) == ("xcell4_on", 4)
        assert worst.margin_ps == pytest.approx(1, abs=0.5)


@pytest.mark.parametrize("slow", ["row0", "col2"])
def test_least_margin_is_the_slower_line_in_either_order(slow):
    sequence = transitions(SEG)
    fast = "col2" if slow == "row0" else "row0"
    waves = synthetic(sequence, {(slow, 4): 900, (fast, 4): 800})
    worst = least(margins(waves, SEG, sequence))
    assert (worst.line, worst.transition) == (slow, 4)


@pytest.mark.parametrize("order", [(1.0, 2.0), (2.0, 1.0)])
def test_least_picks_the_smaller_margin_in_either_order(order):
    found = [Margin(1, "row0", settled, 3.0) for settled in order]
    assert least(found).settled_ns == 2.0


def test_glitch_on_a_held_line_counts_as_a_move():
    sequence = transitions(SEG)
    waves = synthetic(sequence, {})
    ps = waves["time"] * 1e12
    start = 3.5 * PERIOD_PS + 2000
    waves["row2"] = np.where((ps >= start) & (ps < start + 100), SUPPLY / 2, waves["row2"])
    found = [margin for margin in margins(waves, SEG, sequence) if margin.line == "row2" and margin.transition == 4]
    assert found and found[0].margin_ps == pytest.approx(EDGE_AFTER_FALL_PS - 2100, abs=1)


def test_clock_that_never_rises_fails():
    sequence = transitions(SEG)
    waves = synthetic(sequence, {})
    waves["clkb"] = np.zeros(waves["time"].size)
    with pytest.raises(MatrixError, match="clkb does not rise"):
        margins(waves, SEG, sequence)


def test_transition_at_which_nothing_moves_fails():
    sequence = [0, 0, 15]
    with pytest.raises(MatrixError, match="transition 1 \\(0 to 0\\): no line moves"):
        margins(synthetic(sequence, {}), SEG, sequence)


def test_settle_waves_missing_or_garbled_fail(tmp_path):
    probes = ["clk", "xdut.clk0", "xdut.row0"]
    with pytest.raises(FigureError, match="no waveforms"):
        read_waves(tmp_path / "waves.txt", probes)
    path = tmp_path / "waves.txt"
    path.write_text("time v(clk) v(xdut.clk0) v(xdut.row0)\n0 1.8 1.8 0\n1e-12 1.8 1.x 0\n")
    with pytest.raises(FigureError, match="not a number"):
        read_waves(path, probes)
    path.write_text("time v(clk) v(xdut.clk0)\n0 1.8 1.8\n1e-12 1.8 1.8\n")
    with pytest.raises(FigureError, match="holds time"):
        read_waves(path, probes)
