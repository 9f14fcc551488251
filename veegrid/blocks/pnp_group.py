"""ref80u's Q1 and Q8: nine pnp_05v5 in a 3 x 3 group, Q1 in the centre."""

from ..layout.guard import enclose
from ..layout.row import _via
from ..layout.rules import VIA1_DRAWN
from ..layout.tcl import Box, Layout
from ..netlist import Cell, Passive, Port

PNP = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
GROUND = "vss"
CENTRE = "Q1"
OUTER = [f"Q8_{index}" for index in range(8)]
# column and row of each device, the outer ones clockwise from the lower left
PLACES = {CENTRE: (1, 1), **dict(zip(OUTER, [(0, 0), (0, 1), (0, 2), (1, 2), (2, 2), (2, 1), (2, 0), (1, 0)]))}
EMITTERS = {"e1": [CENTRE], "e8": OUTER}

# The generator's own array step: the collector rings of neighbours meet, and their base wells
# stand 1.27 um apart, the n-well spacing.
PITCH = 6.44
# the kit cell, from its lower left corner: outline, outer edge of the collector ring, inner
# edge of the base ring, emitter met1
CELL_SIZE = 6.70
COLLECTOR_EDGE = 0.13
BASE_INNER = 1.305
EMITTER = (1.825, 4.875)
# vss contact band, in the gap between the collector ring and the base ring
CONTACT_BAND = (0.65, 0.92)
# via arrays stand this far inside the emitter metal, more than via.5a and m3.4
VIA_INSET = 0.12
WIRE = 1.0
LOOP = 1.0


def ports():
    return [Port("e1", "inout"), Port("e8", "inout"), Port(GROUND, "inout")]


def describe():
    passives = [Passive(name, PNP, (("collector", GROUND), ("base", GROUND), ("emitter", emitter)))
                for emitter, names in EMITTERS.items() for name in names]
    return Cell("pnp_group", ports(), passives=passives)


def origin(name):
    column, row = PLACES[name]
    return column * PITCH, row * PITCH


def frame(layout, layer, x, y, inner, outer):
    """A square band of layer between inset inner and inset outer from the kit cell's edge."""
    low, high = x + outer, x + CELL_SIZE - outer
    bottom, top = y + outer, y + CELL_SIZE - outer
    layout.paint(layer, Box(low, bottom, high, y + inner))
    layout.paint(layer, Box(low, y + CELL_SIZE - inner, high, top))
    layout.paint(layer, Box(low, bottom, x + inner, top))
    layout.paint(layer, Box(x + CELL_SIZE - inner, bottom, high, top))


def centre(name):
    x, y = origin(name)
    return x + CELL_SIZE / 2, y + CELL_SIZE / 2


def layout():
    cell = describe()
    core = Layout("pnp_group_core")
    size = 2 * PITCH + CELL_SIZE

    for passive in cell.passives:
        x, y = origin(passive.name)
        core.generate(PNP, passive.name, (("m", 1),), x, y)

        # base and collector tied in li, contacted to the met1 mesh
        frame(core, "li", x, y, BASE_INNER, COLLECTOR_EDGE)
        frame(core, "viali", x, y, CONTACT_BAND[1], CONTACT_BAND[0])
        frame(core, "m1", x, y, BASE_INNER, COLLECTOR_EDGE)

        # the same via1, met2, via2 and met3 over every emitter
        plate = Box(x + EMITTER[0], y + EMITTER[0], x + EMITTER[1], y + EMITTER[1])
        vias = plate.grow(-VIA_INSET)
        core.paint("m2c", vias)
        core.paint("m2", plate)
        core.paint("m3c", vias)
        core.paint("m3", plate)

    # e8: a met3 loop through the centres of the outer plates
    low_x, low_y = centre(OUTER[0])
    high_x, high_y = centre(OUTER[4])
    for y in (low_y, high_y):
        core.paint("m3", Box(low_x, y - LOOP / 2, high_x, y + LOOP / 2))
    for x in (low_x, high_x):
        core.paint("m3", Box(x - LOOP / 2, low_y, x + LOOP / 2, high_y))

    # e1 drops from the centre plate to the corridor below it and runs out to the left in met2
    middle_x, _ = centre(CENTRE)
    corridor = (EMITTER[1] + PITCH + EMITTER[0]) / 2
    core.paint("m2", Box(middle_x - WIRE / 2, corridor - WIRE / 2, middle_x + WIRE / 2, PITCH + EMITTER[0]))
    e1 = core.paint("m2", Box(0, corridor - WIRE / 2, middle_x + WIRE / 2, corridor + WIRE / 2))

    # e8 leaves the plate of the left middle device to the left in met2
    left_x, left_y = centre(OUTER[1])
    e8 = core.paint("m2", Box(0, left_y - WIRE / 2, left_x, left_y + WIRE / 2))

    # vss from the mesh in the corridor between the middle and top rows
    mesh_x = (COLLECTOR_EDGE + BASE_INNER) / 2
    ground_y = PITCH + corridor
    ground = core.paint("m2", Box(0, ground_y - WIRE / 2, mesh_x + VIA1_DRAWN / 2, ground_y + WIRE / 2))
    _via(core, mesh_x, ground_y)

    core.tracks = {("e1", "up"): e1, ("e8", "up"): e8, (GROUND, "up"): ground}
    core.boundary = Box(0, 0, size, size)
    return cell, core, enclose(cell, core)
