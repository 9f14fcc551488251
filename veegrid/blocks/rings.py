"""The p-tap guard ring and the dummy ring as cells of their own."""

from ..layout.devices import transistor
from ..layout.guard import enclose, guard_ring
from ..layout.row import CELL_MARGIN, DEVICE_GAP, TRACK_WIDTH, _via
from ..layout.rules import snap
from ..layout.tcl import Box, Layout
from ..netlist import NFET, Cell, Device, Port

GROUND = [Port("vss", "inout")]
GUARD_BOX = 10.0
DUMMY_ARRAY = (2, 2)


def guard_ring_cell():
    cell = Cell("guard_ring", list(GROUND))
    top = Layout("guard_ring")
    outer = guard_ring(top, Box(0, 0, GUARD_BOX, GUARD_BOX))
    band = top.ring
    top.port("vss", "m1", Box(band.x0, band.cy - 0.15, band.x0 + top.ring_band, band.cy + 0.15), "inout", "ground")
    top.boundary = outer.grow(CELL_MARGIN)
    top.translate(-top.boundary.x0, -top.boundary.y0)
    return cell, top


def ring_positions(rows, columns):
    """Grid places of a one-unit ring around rows x columns units, row by row from the bottom."""
    return [(row, column) for row in range(rows + 2) for column in range(columns + 2)
            if row in (0, rows + 1) or column in (0, columns + 1)]


def dummy_unit(design):
    size = design.values["unit_cell"]
    return dict(model=NFET, w=size["source_w_um"], l=size["source_l_um"])


def unit_pitch(design):
    """Pitch of M1 units in x and y, and the offset of a unit's diffusion in its place."""
    _, extent = transistor(Layout("pitch"), 0, 0, Device("M", d="d", g="g", s="s", b="b", **dummy_unit(design)))
    return snap(extent.width + DEVICE_GAP), snap(extent.height + DEVICE_GAP), extent


def dummy_ring_cell(design, rows=DUMMY_ARRAY[0], columns=DUMMY_ARRAY[1]):
    """Dummy units at the array's pitch round rows x columns places, gates and sources on vss.

    The drains go to their own port, which the block that places the ring ties off.
    """
    cell, core = dummy_ring_core(design, rows, columns)
    return cell, core, enclose(cell, core)


def dummy_ring_core(design, rows, columns, name="dummy_ring"):
    """The dummy ring's description and its core, with place (0, 0) at the core's origin."""
    places = ring_positions(rows, columns)
    devices = [Device(f"MD{row}_{column}", d="drain", g="vss", s="vss", b="vss", **dummy_unit(design))
               for row, column in places]
    cell = Cell(name, [Port("drain", "inout"), Port("vss", "inout")], devices)

    core = Layout(f"{name}_core")
    pitch_x, pitch_y, extent = unit_pitch(design)
    half = DEVICE_GAP / 2
    drain_x = {}
    for device, (row, column) in zip(devices, places):
        x, y = column * pitch_x, row * pitch_y - extent.y0
        terminals, _ = transistor(core, x, y, device)
        drain = next(t.box for t in terminals if t.net == "drain")
        bottom, top = row * pitch_y - half, (row + 1) * pitch_y - half
        # source strip and gate pad share one met1 plate; the drain strip runs the unit's height
        core.paint("m1", Box(x - half, bottom, drain.x0 - 0.2, top))
        core.paint("m1", Box(drain.x0, bottom, drain.x1, top))
        drain_x[column] = drain.cx

    # bottom and top rows carry vss and drain on met2; the side columns join them in met1
    width = (columns + 2) * pitch_x
    tracks = {}
    for row in (0, rows + 1):
        for net, offset in (("vss", 0.35), ("drain", 0.65)):
            cy = snap(row * pitch_y - half + offset * pitch_y)
            track = Box(-half, cy - TRACK_WIDTH / 2, width - half, cy + TRACK_WIDTH / 2)
            core.paint("m2", track)
            for column in range(columns + 2):
                x = column * pitch_x
                if net == "vss":
                    _via(core, snap(x + 0.6), cy)
                else:
                    # the drain strip is narrower than a via, so the via gets its own met1 pad
                    core.paint("m1", Box.centred(drain_x[column], cy, 0.26, 0.32))
                    _via(core, drain_x[column], cy)
            if row == 0:
                tracks[net, "up"] = track
    core.boundary = Box(-half, -half, width - half, (rows + 2) * pitch_y - half)
    core.tracks = tracks
    core.translate(half, half)
    return cell, core
