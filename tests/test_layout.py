import pytest

from veegrid import design
from veegrid.blocks import abut, unit_cell
from veegrid.layout.devices import transistor
from veegrid.layout.row import draw_row
from veegrid.layout.tcl import Box, Layout
from veegrid.netlist import NFET, Device


@pytest.fixture(scope="module")
def product():
    return design.load()


def test_every_port_is_labelled_once(product):
    cell = unit_cell.describe(product)
    drawn = unit_cell.layout(product)
    assert sorted(label[0] for label in drawn.labels) == sorted(cell.port_names())
    assert all(label[1] == "m2" for label in drawn.labels)


def test_cell_sits_at_origin_inside_boundary(product):
    drawn = unit_cell.layout(product)
    assert (drawn.boundary.x0, drawn.boundary.y0) == (0, 0)
    inside = drawn.bbox()
    assert inside.x0 >= 0 and inside.y0 >= 0
    assert inside.x1 <= drawn.boundary.x1 and inside.y1 <= drawn.boundary.y1


def test_finger_below_minimum_is_refused():
    with pytest.raises(ValueError, match="below the PDK minimum"):
        transistor(Layout("x"), 0, 0, Device("M1", NFET, 0.41, 0.15, "d", "g", "s", "vss"))
    with pytest.raises(ValueError, match="below the PDK minimum"):
        transistor(Layout("x"), 0, 0, Device("M1", NFET, 0.42, 0.14, "d", "g", "s", "vss"))
    transistor(Layout("x"), 0, 0, Device("M1", NFET, 0.42, 0.15, "d", "g", "s", "vss"))


def test_row_order_must_name_every_device(product):
    with pytest.raises(ValueError, match="does not name every device"):
        draw_row(unit_cell.describe(product), ["M1", "M2", "M3"])


def test_diode_gets_both_tracks_joined_by_a_strap():
    from veegrid.netlist import Cell, Port
    cell = Cell("diode", [Port("a", "in"), Port("vss", "inout")],
                [Device("M1", NFET, 1, 1, d="a", g="a", s="vss", b="vss")])
    drawn = draw_row(cell)
    assert ("a", "up") in drawn.tracks and ("a", "down") in drawn.tracks
    low, high = drawn.tracks["a", "down"], drawn.tracks["a", "up"]
    straps = [box for layer, box in drawn.shapes
              if layer == "m1" and box.y0 <= low.cy and box.y1 >= high.cy]
    assert straps
    assert [label[0] for label in drawn.labels].count("a") == 1


def test_empty_box_is_refused():
    with pytest.raises(ValueError, match="empty"):
        Layout("x").paint("m1", Box(0, 0, 0, 1))


def test_abutment_labels_follow_each_orientation(product):
    cell = unit_cell.describe(product)
    drawn = unit_cell.layout(product)
    tile = abut.layout(cell, drawn)
    width, height = drawn.boundary.width, drawn.boundary.height
    (left,) = [box for text, _, box, *_ in drawn.labels if text == "outp"]
    found = {text: box for text, _, box, *_ in tile.labels}
    assert found["outp_0"].x0 == pytest.approx(left.x0)
    assert found["outp_1"].x1 == pytest.approx(2 * width - left.x0)
    assert found["outp_2"].y1 == pytest.approx(2 * height - left.y0)
    assert found["outp_3"].x1 == pytest.approx(2 * width - left.x0)
    assert "vss" in found and "vss_1" not in found
    names = abut.describe(cell).port_names()
    assert names.count("vss") == 1 and len(names) == 4 * 6 + 1


def test_pfet_row_stands_in_an_nwell_with_an_ntap_ring():
    from veegrid.layout.row import draw_row
    from veegrid.netlist import PFET, Cell, Device, Port
    cell = Cell("prow", [Port("d", "inout"), Port("g", "in"), Port("vdda", "inout")],
                [Device("MP1", PFET, 4.0, 1.0, d="d", g="g", s="vdda", b="vdda", nf=2)])
    drawn = draw_row(cell, ground="vdda")
    layers = {layer for layer, _ in drawn.shapes}
    assert {"pdiff", "pdc", "nsd", "nsc", "nwell"} <= layers
    assert not {"ndiff", "psd"} & layers
    well = next(box for layer, box in drawn.shapes if layer == "nwell")
    taps = [box for layer, box in drawn.shapes if layer == "nsd"]
    assert all(well.x0 < tap.x0 and tap.x1 < well.x1 and well.y0 < tap.y0 and tap.y1 < well.y1 for tap in taps)


def test_row_of_nfets_and_pfets_refused():
    import pytest
    from veegrid.layout.row import draw_row
    from veegrid.netlist import NFET, PFET, Cell, Device, Port
    cell = Cell("mixed", [Port("d", "inout"), Port("g", "in"), Port("vss", "inout")],
                [Device("MP1", PFET, 1.0, 1.0, d="d", g="g", s="vss", b="vss"),
                 Device("MN1", NFET, 1.0, 1.0, d="d", g="g", s="vss", b="vss")])
    with pytest.raises(ValueError, match="nfets or pfets"):
        draw_row(cell)
