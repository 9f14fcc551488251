import re
import time
from pathlib import Path

import pytest

from veegrid import build
from veegrid.blocks import switch_matrix
from veegrid.checks import codes
from veegrid.checks.codes import CodesError, Evaluator, check, data_inputs, flatten

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "codes" / "switch_matrix_seg6.spice"
INVERTER = ".subckt inverter a y vddd vss\n*.PININFO a:I y:O vddd:B vss:B\n"
DECODE = "Xdecode d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 clk row0 row1 row2 row3 row4 row5 row6 col0 col1 col2"
REAL_BUILD_LIMIT_S = 60


def patched(tmp_path, *edits):
    """A copy of the case netlist with each (old, new) applied; old must occur exactly once."""
    text = CASE.read_text()
    for old, new in edits:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    path = tmp_path / "switch_matrix.spice"
    path.write_text(text)
    return path


def faults_of(path, seg=6):
    report, _, _ = check(path, seg)
    return report.faults()


def wrong_cells(path):
    report, _, _ = check(path, 6)
    return {key.split()[0]: codes for key, codes in report.wrong.items()}


# the case netlist

def test_case_netlist_turns_each_cell_on_exactly_at_its_codes():
    report, cells, table = check(CASE, 6)
    assert report.faults() == []
    assert cells == 63 + 4
    assert table[0] == set()
    assert table[1023] == {f"cell{k}" for k in range(1, 64)} | {f"bit{bit}" for bit in range(4)}
    assert table[(32 << 4) | 0b0101] == {f"cell{k}" for k in range(1, 33)} | {"bit0", "bit2"}
    assert table[(31 << 4) | 0b1111] == {f"cell{k}" for k in range(1, 32)} | {f"bit{bit}" for bit in range(4)}


@pytest.mark.parametrize("seg, cells", [(4, 15 + 6), (5, 31 + 5), (7, 127 + 3)])
def test_case_netlists_of_the_other_segs_pass(seg, cells):
    report, checked, _ = check(CASE.with_name(f"switch_matrix_seg{seg}.spice"), seg)
    assert report.faults() == []
    assert checked == cells


def test_command_prints_one_ok_line(capsys):
    assert codes.main(["--seg", "6", "--netlist", str(CASE)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 1 and lines[0].startswith("ok: SEG 6: 1024 codes, 67 cells checked")


# wrong decoding

def test_swapped_row_lines_fail(tmp_path):
    path = patched(tmp_path, (DECODE, DECODE.replace("row2 row3", "row3 row2")))
    wrong = wrong_cells(path)
    assert wrong and all(int(name.removeprefix("cell")) in range(17, 41) for name in wrong)


def test_swapped_column_lines_fail(tmp_path):
    path = patched(tmp_path, (DECODE, DECODE.replace("col0 col1", "col1 col0")))
    wrong = wrong_cells(path)
    assert set(wrong) >= {"cell1", "cell2", "cell9", "cell10"}


def test_row_and_column_of_one_cell_swapped_fail(tmp_path):
    path = patched(tmp_path, ("Xcell10 outp outn k10 vb2 row1 row0 col1", "Xcell10 outp outn k10 vb2 col1 row0 row1"))
    assert set(wrong_cells(path)) == {"cell10"}


def test_cell_on_one_code_late_fails_at_that_code_alone(tmp_path):
    path = patched(tmp_path, ("Xcell10 outp outn k10 vb2 row1 row0 col1", "Xcell10 outp outn k10 vb2 row1 row0 col2"))
    wrong = wrong_cells(path)
    assert list(wrong) == ["cell10"]
    assert wrong["cell10"] == list(range(10 << 4, 11 << 4))


def test_swapped_drive_outputs_fail(tmp_path):
    path = patched(tmp_path, ("Xdriver on clk inp inn vddd vss driver\n.ends\n\n\n* expanding   symbol:  switch_bit0",
                              "Xdriver on clk inn inp vddd vss driver\n.ends\n\n\n* expanding   symbol:  switch_bit0"))
    assert len(wrong_cells(path)) == 63


def test_two_decoder_outputs_on_one_line_fail(tmp_path):
    path = patched(tmp_path, (DECODE, DECODE.replace("col0 col1", "col0 col0")))
    faults = "\n".join(faults_of(path))
    assert "col0: driven both ways" in faults
    assert re.search(r"^col1 undecided at 1024 codes", faults, re.M)


# nets and cells that cannot be decided

def test_undriven_input_leaves_its_cell_undecided(tmp_path):
    path = patched(tmp_path, ("Xcell10 outp outn k10 vb2 row1 row0 col1", "Xcell10 outp outn k10 vb2 row1 row0 spare"))
    faults = "\n".join(faults_of(path))
    assert re.search(r"^spare undecided at 1024 codes", faults, re.M)
    assert re.search(r"^cell10/inp undecided at 1024 codes", faults, re.M)


def test_leaf_with_an_undecided_output_fails(tmp_path):
    pull_down = "XMN1 y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1\n"
    path = patched(tmp_path, (INVERTER + pull_down, INVERTER))
    assert any("y settles at" in fault for fault in faults_of(path))


def test_sweeps_are_bounded_by_count():
    flat = flatten(CASE)
    evaluator = Evaluator(flat)
    inputs = {**data_inputs(0), "clk": 1}
    evaluator.limit = 2
    assert evaluator.levels(inputs)[1] == {}
    evaluator.limit = 1
    assert evaluator.levels(inputs)[1] == {"levels": "still changing after 1 sweeps"}


# netlists that cannot be read

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CodesError, match="no netlist"):
        check(tmp_path / "switch_matrix.spice", 6)
    assert codes.main(["--seg", "6", "--netlist", str(tmp_path / "switch_matrix.spice")]) == 1


def test_missing_subcircuit_fails(tmp_path):
    text = CASE.read_text()
    start = text.index(".subckt aoi21")
    end = text.index(".ends", start) + len(".ends")
    path = tmp_path / "switch_matrix.spice"
    path.write_text(text[:start] + text[end:])
    with pytest.raises(CodesError, match="calls aoi21, which .* does not define"):
        check(path, 6)


@pytest.mark.parametrize("old, new, match", [
    ("Xcell7 outp outn k7 vb2 row0 vddd col6 clk0 vddd vss", "Xcell7 outp outn k7 vb2 row0 vddd col6 vddd vss",
     "gives 9 nets for the 10 ports"),
    (INVERTER + "XMN1 y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42",
     INVERTER + "XMN1 y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.4x2", "no positive w and l"),
    ("Xgate previous_row column row off vddd vss aoi21", "Rgate previous_row column 1k", "not understood"),
    ("*.PININFO a:I y:O vddd:B vss:B", "*.PININFO a:I vddd:B vss:B", "no direction for y"),
    ("*.PININFO a:I y:O vddd:B vss:B", "*.PININFO a:I y:Q vddd:B vss:B", "not a port with I, O or B"),
    (".ends\n\n\n* expanding   symbol:  inverter.sym", "\n\n\n* expanding   symbol:  inverter.sym", "does not end"),
    ("W=0.42 nf=1 m=1\nXMP1 y a vddd vddd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1\n.ends\n\n\n* expanding   symbol:  nand2",
     "W=0.42 nf=1 m=1\nXMP1 y a vddd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1\n.ends\n\n\n* expanding   symbol:  nand2",
     "has 3 terminals"),
])
def test_garbled_netlist_fails(tmp_path, old, new, match):
    with pytest.raises(CodesError, match=match):
        check(patched(tmp_path, (old, new)), 6)


def test_missing_cell_fails(tmp_path):
    path = patched(tmp_path, ("Xcell63 outp outn k63 vb2 vss row6 col6 clk7 vddd vss switch_msb\n", ""))
    with pytest.raises(CodesError, match="places no cell63"):
        check(path, 6)


def test_netlist_of_another_seg_fails():
    with pytest.raises(CodesError, match="places no bit4.*cell16, cell17, .*SEG 4 does not place"):
        check(CASE, 4)


def test_logic_on_a_net_that_a_switch_drives_fails(tmp_path):
    path = patched(tmp_path, ("Xcell1 outp outn k1 vb2 row0 vddd col0", "Xcell1 outp outn col0 vb2 row0 vddd col0"))
    with pytest.raises(CodesError, match="which the transistor cell1/XM2 switches"):
        check(path, 6)


# the product's netlist

def test_product_netlist_passes_at_the_product_seg():
    start = time.monotonic()
    build.build([switch_matrix.NAME], views=("schematic",))
    took = time.monotonic() - start
    assert took < REAL_BUILD_LIMIT_S
    report, cells, _ = check(codes.NETLIST, 6)
    assert report.faults() == []
    assert cells == 67
