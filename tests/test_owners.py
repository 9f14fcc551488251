import pytest

from veegrid.analysis.figures import FigureError
from veegrid.analysis.gradient import owner_counts
from veegrid.checks.owners import count, main

NFET = "sky130_fd_pr__nfet_01v8"


def extracted(path, seg=6, moved=0, cut=False):
    """An extracted array in Magic's form: one line a unit, drains on their owner's net."""
    drains = []
    for owner, units in owner_counts(10, seg).items():
        drains += ["vdda" if owner == "spare" else owner] * units
    for index in range(moved):
        drains[index] = "k2"
    lines = [f".subckt cs_array {' '.join(sorted(set(drains)))} vb1 vss"]
    lines += [f"X{index} {drain} vb1 vss vss {NFET} w=3.735 l=2.465" for index, drain in enumerate(drains)]
    lines += [f"X{1024 + index} vss vss vss vss {NFET} w=3.735 l=2.465" for index in range(4)]
    if not cut:
        lines.append(".ends")
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("seg", [4, 5, 6, 7])
def test_every_owner_holds_its_units(tmp_path, seg):
    counted, dummies = count(extracted(tmp_path / "cs_array.spice", seg), seg)
    assert counted["b0"] == 1 and counted["vdda"] == 1 and dummies == 4
    assert {counted[f"k{k}"] for k in range(1, 1 << seg)} == {1 << (10 - seg)}


def test_one_unit_on_the_wrong_owner_fails(tmp_path):
    with pytest.raises(FigureError, match="do not hold the owners of SEG 6"):
        count(extracted(tmp_path / "cs_array.spice", moved=1), 6)


def test_netlist_of_another_segmentation_fails(tmp_path):
    with pytest.raises(FigureError, match="do not hold the owners of SEG 5"):
        count(extracted(tmp_path / "cs_array.spice", seg=6), 5)


def test_missing_or_cut_netlist_fails(tmp_path, capsys):
    with pytest.raises(FigureError, match="no extracted netlist"):
        count(tmp_path / "absent.spice", 6)
    cut = extracted(tmp_path / "cut.spice", cut=True)
    with pytest.raises(FigureError, match="no complete cs_array subcircuit"):
        count(cut, 6)
    assert main([str(cut), "--seg", "6"]) == 1
    assert capsys.readouterr().err.startswith("error: ")


def test_main_prints_the_counts(tmp_path, capsys):
    assert main([str(extracted(tmp_path / "cs_array.spice")), "--seg", "6"]) == 0
    assert capsys.readouterr().out.startswith("ok: SEG 6: 63 MSB nets of 16 units, binary b0 1, b1 2, b2 4, b3 8")
