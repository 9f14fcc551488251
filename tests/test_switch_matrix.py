import pytest

from veegrid.blocks import decoder, switch_matrix, tiler
from veegrid.blocks.switch_matrix import MatrixError, channel_nets, grid, msb_pins, riser_places


def line(name, value, levels):
    if name == "vddd":
        return 1
    if name == "vss":
        return 0
    index = int(name.removeprefix("row").removeprefix("col"))
    return int(value > index) if name.startswith(levels) else None


@pytest.mark.parametrize("seg", tiler.SEGMENTATIONS)
def test_row_column_rule_turns_on_cells_one_to_code(seg):
    _, columns, _ = decoder.split(seg)
    for code in range(1 << seg):
        rows_value, columns_value = code >> columns, code & ((1 << columns) - 1)
        on = set()
        for row, column, k in grid(seg):
            pins = msb_pins(seg, row, column)
            level = {port: line(net, rows_value, "row") if net.startswith("row") or net in ("vss", "vddd")
                     else line(net, columns_value, "col") for port, net in pins.items()}
            if level["row"] or (level["previous_row"] and level["column"]):
                on.add(k)
        assert on == set(range(1, code + 1)), (seg, code)


def test_grid_leaves_the_last_place_unused():
    places = {(row, column) for row, column, _ in grid(6)}
    assert len(places) == 63 and (7, 7) not in places
    assert [k for _, _, k in grid(6)] == list(range(1, 64))


def test_other_segmentations_refused():
    for seg in (3, 8):
        with pytest.raises(tiler.TilerError):
            switch_matrix.describe(seg)


def test_ports_follow_the_array_drain_nets():
    from veegrid.blocks import cs_array
    for seg in tiler.SEGMENTATIONS:
        ports = switch_matrix.describe(seg).port_names()
        assert [net for net in cs_array.owners(seg) if net != cs_array.SPARE_NET] == [p for p in ports if p[0] in "kb" and p[1:].isdigit()]


def test_channel_of_the_first_and_last_rows():
    assert channel_nets(6, 0) == ["vss", "clk0", "row0"] + [f"col{j}" for j in range(7)] + ["vddd"]
    assert channel_nets(6, 7) == ["vss", "clk7", "row6"] + [f"col{j}" for j in range(7)] + ["vddd"]
    assert channel_nets(6, None) == ["vss", "clkb", "bit0", "bit1", "bit2", "bit3", "vddd"]


def test_risers_keep_clear_of_pins():
    places = riser_places(10.0, 1.0, 3, [(2.0, 2.4)])
    assert places[0] == 1.0
    assert all(place + 0.2 + 0.33 <= 2.0 or place - 0.2 - 0.33 >= 2.4 for place in places)
    assert all(b - a >= 0.75 for a, b in zip(places, places[1:]))


def test_risers_that_do_not_fit_refused():
    with pytest.raises(MatrixError, match="only 2 of 3 risers"):
        riser_places(2.4, 0.5, 3, [])
