import math

import pytest

from veegrid.analysis.gradient import GradientError, main, read_units, worst_inl, write_units
from veegrid.blocks import tiler

PITCH = (3.645, 5.045)

# a 2-bit array: k1 on the left column, b0 bottom right, the spare top right
FOUR = [(-0.5, -0.5, "k1"), (-0.5, 0.5, "k1"), (0.5, -0.5, "b0"), (0.5, 0.5, "spare")]


def four_by_hand():
    worst = 0.0
    for degrees in range(0, 360, 15):
        c, s = math.cos(math.radians(degrees)), math.sin(math.radians(degrees))
        # L/2 is 1, and every unit sits at radius^2 0.5, so the quadratic term is zero
        msb = 2 - 0.01 * c
        lsb_unit = 1 + 0.01 * (0.5 * c - 0.5 * s)
        step = (msb + lsb_unit) / 3
        worst = max(worst, abs(lsb_unit / step - 1), abs(msb / step - 2))
    return worst


def test_four_units_match_the_hand_calculation():
    inl, _, _ = worst_inl(FOUR, bits=2, seg=1)
    assert inl == pytest.approx(four_by_hand(), abs=1e-6)
    assert inl > 1e-3


def test_unit_order_does_not_change_the_figure():
    assert worst_inl(list(reversed(FOUR)), bits=2, seg=1)[0] == pytest.approx(worst_inl(FOUR, bits=2, seg=1)[0])


def raster(seg=6):
    owners = []
    for k in range(1, 1 << seg):
        owners += [f"k{k}"] * (1 << (10 - seg))
    for bit in reversed(range(10 - seg)):
        owners += [f"b{bit}"] * (1 << bit)
    owners.append("spare")
    return [((column - 15.5) * PITCH[0], (row - 15.5) * PITCH[1], owners[32 * row + column])
            for row in range(32) for column in range(32)]


def test_raster_order_fails_the_specification():
    assert worst_inl(raster())[0] > 1.0


def test_balanced_sequence_meets_its_target():
    units = tiler.placement(6, *PITCH)
    assert worst_inl([(unit.x, unit.y, unit.owner) for unit in units])[0] <= 0.3


def test_owner_map_short_of_1024_units_fails():
    units = raster()
    with pytest.raises(GradientError, match="1023 units where 1024"):
        worst_inl(units[:-1])


def test_owner_map_with_units_moved_between_owners_fails():
    units = raster()
    units[0] = (units[0][0], units[0][1], "k2")
    with pytest.raises(GradientError, match="k1 holds 15, not 16"):
        worst_inl(units)


@pytest.mark.parametrize("bad", [(None, 0.0), (float("nan"), 0.0), (0.0, "1")])
def test_missing_coordinate_fails(bad):
    units = raster()
    units[5] = (*bad, units[5][2])
    with pytest.raises(GradientError, match="no usable coordinate"):
        worst_inl(units)


def test_repeated_coordinate_fails():
    units = raster()
    units[1] = (units[0][0], units[0][1], units[1][2])
    with pytest.raises(GradientError, match="repeats the place"):
        worst_inl(units)


def test_unit_file_round_trip(tmp_path, capsys):
    path = tmp_path / "units.csv"
    write_units(path, FOUR)
    assert read_units(path) == FOUR
    assert main([str(path), "--bits", "2", "--seg", "1"]) == 0
    assert capsys.readouterr().out.startswith(f"inl_lsb = {four_by_hand():.4f}\n")


@pytest.mark.parametrize("text, match", [
    ("x,y,owner\n1,2,k1\n", "expected the columns"),
    ("x_um,y_um,owner\n1,2\n", "expected three fields"),
    ("x_um,y_um,owner\n1,2,k1,9\n", "expected three fields"),
    ("x_um,y_um,owner\n1,two,k1\n", "unreadable coordinate"),
    ("", "expected the columns"),
])
def test_garbled_unit_file_fails(tmp_path, capsys, text, match):
    path = tmp_path / "units.csv"
    path.write_text(text)
    with pytest.raises(GradientError, match=match):
        read_units(path)
    assert main([str(path)]) == 2
    assert capsys.readouterr().err.startswith("error: ")


def test_missing_unit_file_fails(tmp_path):
    with pytest.raises(GradientError, match="no unit file"):
        read_units(tmp_path / "absent.csv")


# tiler

@pytest.mark.parametrize("seg", tiler.SEGMENTATIONS)
def test_every_segmentation_fills_the_array(seg):
    units = tiler.placement(seg, *PITCH)
    assert len(units) == 1024
    assert len({unit.name for unit in units}) == 1024
    assert len({(unit.x, unit.y) for unit in units}) == 1024
    spare = [unit for unit in units if unit.owner == "spare"]
    assert [unit.quadrant for unit in spare] == [3]


@pytest.mark.parametrize("seg", tiler.SEGMENTATIONS)
def test_every_msb_cell_owns_one_mirrored_block_a_quadrant(seg):
    units = tiler.placement(seg, *PITCH)
    places = {}
    for unit in units:
        if unit.owner.startswith("k"):
            places.setdefault(unit.owner, {}).setdefault(unit.quadrant, set()).add((unit.row, unit.column))
    for quadrants in places.values():
        assert sorted(quadrants) == [0, 1, 2, 3]
        assert quadrants[0] == quadrants[1] == quadrants[2] == quadrants[3]


@pytest.mark.parametrize("seg", [3, 8, 0])
def test_other_segmentations_are_refused(seg):
    with pytest.raises(tiler.TilerError, match="SEG must be one of 4, 5, 6, 7"):
        tiler.placement(seg, *PITCH)


def test_centre_line_crossings_against_met3_tracks():
    found = {seg: tiler.crossings(seg) for seg in (4, 5, 6, 7, 8)}
    assert found[6] == 66 and found[7] == 129 and found[8] == 256
    tracks = tiler.tracks(PITCH[0])
    assert all(found[seg] <= tracks for seg in tiler.SEGMENTATIONS)
    assert found[8] > tracks


def test_array_study_table_and_raster_reference():
    from veegrid import design
    from veegrid.analysis import array_study
    result = array_study.study(design.load())
    rows = {row["seg"]: row for row in result["rows"]}
    assert sorted(rows) == list(tiler.SEGMENTATIONS)
    assert rows[6]["inl_lsb"] <= 0.3 < 1.0 < rows[6]["raster_inl_lsb"]
    text = array_study.table(result)
    assert text.splitlines()[2].startswith("| 4 | ")
    assert len(text.splitlines()) == 2 + len(rows)


def test_array_study_refuses_a_missing_design(tmp_path, capsys):
    from veegrid.analysis import array_study
    assert array_study.main(["--design", str(tmp_path / "absent.toml")]) == 2
    assert "sizing file not found" in capsys.readouterr().err


def test_drain_nets_fit_the_drawn_met3_tracks():
    from veegrid.analysis.gradient import owner_counts
    from veegrid.blocks import cs_array
    drawn = cs_array.TRACKS_PER_COLUMN * (cs_array.SIDE + 2)
    nets = {seg: len(owner_counts(10, seg)) for seg in (4, 5, 6, 7, 8)}
    assert nets[7] == 131 and drawn == 136
    assert all(nets[seg] <= drawn for seg in tiler.SEGMENTATIONS)
    assert nets[8] > drawn
