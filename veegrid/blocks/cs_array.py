"""The current-source array: the tiler's M1 units inside a dummy ring and a p-tap guard ring."""

from dataclasses import dataclass, field

from ..analysis.gradient import SPARE
from ..layout import route
from ..layout.devices import transistor
from ..layout.guard import guard_ring, label_tracks
from ..layout.row import CELL_MARGIN, RING_CLEARANCE, RING_WIDTH, _via
from ..layout.rules import RULE, VIA1_DRAWN, snap
from ..layout.tcl import Box, Layout
from ..netlist import Cell, Device, Instance, Port
from . import rings, tiler

NAME = "cs_array"
UNIT = "cs_array_unit"
TIE = "cs_array_tie"
DUMMIES = "cs_array_dummies"
CORE = "cs_array_core"
SPARE_NET = "vdda"
SIDE = 2 * tiler.QUADRANT_UNITS
SCHEMATIC_COLUMNS = 32

# magic draws via2, via3 and via4 with the enclosure of the metal below as one square
VIA2_DRAWN = 0.28
VIA3_DRAWN = 0.32
VIA4_DRAWN = 1.18

# met2 rails and runs, wide enough for via2's met2 enclosure; met3 tracks, wide enough for its met3
RUN_WIDTH = 0.28
TRACK_WIDTH = VIA2_DRAWN + 2 * 0.025
TRACK_GAP = RULE["m2.2"]
MET3_GAP = 0.30
MET4_GAP = 0.60
MET5_WIDTH = 2.0
DRAIN_PAD = (VIA1_DRAWN, VIA1_DRAWN + 0.06)

# met2 slots of a unit row above the vb1 and vss rails, and met3 tracks per unit column
OWNER_SLOTS = 9
TRACKS_PER_COLUMN = 4

# runs reach this far past their last via, so that via1 and via2 keep their met2 end enclosure
RUN_END = 0.2
RUN_GAP = 0.3
SPINE_WIDTH = 0.5
SPINE_GAP = 0.4
VSS_BAR = 2.5

# vb1 enters the core this far from the spine, so that the route's vss side wires, which end at
# the core's edge, keep clear of it; the route's corner sits this far outside the guard ring
ENTRY = 0.6
ROUTE_GAP = 0.3


class RouteError(ValueError):
    pass


@dataclass
class Pitch:
    """Where the rails, slots and tracks of one unit place lie, from the place's lower left corner."""

    x: float
    y: float
    device_x: float
    device_y: float
    source_x: float
    drain_x: float
    drain_strip: tuple
    gate_x: float
    vb1_y: float
    vss_y: float
    slots: list
    tracks: list


def pitch(design):
    pitch_x, pitch_y, extent = rings.unit_pitch(design)
    half = (pitch_x - extent.width) / 2
    probe = Layout("probe")
    terminals, _ = transistor(probe, half, half - extent.y0, _unit_device(design, "M1", "d", "g"))
    source, drain, gate = (next(t.box for t in terminals if t.net == net) for net in ("vss", "d", "g"))

    vb1_y = snap(gate.cy)
    vss_y = snap(vb1_y + RUN_WIDTH + TRACK_GAP)
    # the top slot's drain pad must keep met1 spacing to the dummy row above the array
    first = snap(vss_y + RUN_WIDTH + TRACK_GAP)
    last = snap(pitch_y - RULE["m1.2"] - DRAIN_PAD[1] / 2)
    step = snap((last - first) / (OWNER_SLOTS - 1))
    if step < RUN_WIDTH + TRACK_GAP:
        raise RouteError(f"a unit place {pitch_y} um high holds no {OWNER_SLOTS} met2 slots")
    slots = [snap(first + index * step) for index in range(OWNER_SLOTS)]

    low = source.cx + TRACK_WIDTH + MET3_GAP
    high = source.cx + pitch_x - TRACK_WIDTH - MET3_GAP
    spacing = (high - low) / (TRACKS_PER_COLUMN - 1)
    if spacing < TRACK_WIDTH + MET3_GAP:
        raise RouteError(f"a unit place {pitch_x} um wide holds no {TRACKS_PER_COLUMN} met3 tracks")
    tracks = [snap(low + index * spacing) for index in range(TRACKS_PER_COLUMN)]
    return Pitch(pitch_x, pitch_y, snap(half), snap(half - extent.y0), snap(source.cx), snap(drain.cx),
                 (drain.x0, drain.x1), snap(gate.cx), vb1_y, vss_y, slots, tracks)


def _unit_device(design, name, drain, gate):
    return Device(name, d=drain, g=gate, s="vss", b="vss", **rings.dummy_unit(design))


def net_of(owner):
    return SPARE_NET if owner == SPARE else owner


def owners(seg):
    """Drain nets in port order: MSB cells, binary bits, then the spare's supply."""
    binary = tiler.BITS - seg
    return [f"k{k}" for k in range(1, 1 << seg)] + [f"b{bit}" for bit in range(binary)] + [SPARE_NET]


def ports(seg):
    return ([Port(net, "out") for net in owners(seg)[:-1]]
            + [Port(SPARE_NET, "inout"), Port("vb1", "in"), Port("vss", "inout")])


def place_of(unit):
    """Row and column of a tiler unit in the core's grid, where the dummies take row and column 0."""
    half = SIDE // 2
    column = half + unit.column if unit.x > 0 else half - 1 - unit.column
    row = half + unit.row if unit.y > 0 else half - 1 - unit.row
    return row + 1, column + 1


def units(design, seg):
    grid = pitch(design)
    return tiler.placement(seg, grid.x, grid.y)


def describe(design, seg):
    devices = [_unit_device(design, unit.name, net_of(unit.owner), "vb1") for unit in units(design, seg)]
    devices += [_unit_device(design, f"MD{row}_{column}", "vss", "vss")
                for row, column in rings.ring_positions(SIDE, SIDE)]
    return Cell(NAME, ports(seg), devices, grid=SCHEMATIC_COLUMNS)


# unit and tie cells

def _stack(layout, grid):
    """The vss rail, strip, stripe and vias of one place, from its source to met5."""
    layout.paint("m2", Box(0, grid.vss_y - RUN_WIDTH / 2, grid.x, grid.vss_y + RUN_WIDTH / 2))
    _via(layout, grid.source_x, grid.vss_y)
    layout.paint("m3c", Box.centred(grid.source_x, grid.vss_y, VIA2_DRAWN, VIA2_DRAWN))
    layout.paint("m3", Box(grid.source_x - TRACK_WIDTH / 2, 0, grid.source_x + TRACK_WIDTH / 2, grid.y))
    layout.paint("via3", Box.centred(grid.source_x, grid.y / 2, VIA3_DRAWN, VIA3_DRAWN))
    layout.paint("m4", Box(0, MET4_GAP / 2, grid.x, grid.y - MET4_GAP / 2))
    layout.paint("via4", Box.centred(grid.x / 2, grid.y / 2, VIA4_DRAWN, VIA4_DRAWN))
    layout.paint("m5", Box(grid.x / 2 - MET5_WIDTH / 2, 0, grid.x / 2 + MET5_WIDTH / 2, grid.y))


def unit_layout(design):
    """One M1 in its place, with its gate on the vb1 rail and its source on the vss stack."""
    grid = pitch(design)
    unit = Layout(UNIT)
    terminals, extent = transistor(unit, grid.device_x, grid.device_y, _unit_device(design, "M1", "d", "g"))
    source = next(t.box for t in terminals if t.net == "vss")

    # the drain strip runs nearly the place's height, so that every slot can reach it
    unit.paint("m1", Box(grid.drain_strip[0], RULE["m1.2"], grid.drain_strip[1], grid.y - RULE["m1.2"]))

    unit.paint("m2", Box(0, grid.vb1_y - RUN_WIDTH / 2, grid.x, grid.vb1_y + RUN_WIDTH / 2))
    unit.paint("m1", Box.centred(grid.gate_x, grid.vb1_y, VIA1_DRAWN + 0.06, VIA1_DRAWN))
    _via(unit, grid.gate_x, grid.vb1_y)

    unit.paint("m1", Box(source.x0, grid.vss_y - DRAIN_PAD[1] / 2, source.x1, source.y1))
    unit.paint("m1", Box.centred(grid.source_x, grid.vss_y, *DRAIN_PAD))
    _stack(unit, grid)

    # a p-tap strip under the gate pad, tied to the source in li, keeps every n-diff of the
    # array within the 15 um of LU.2 of a tap; it reaches into the place below, whose diff
    # ends lower than its place
    below = grid.device_y + rings.dummy_unit(design)["w"] - grid.y
    gate_contact = extent.y0 + RULE["licon.8a"]
    tap = Box(0, below + RULE["difftap.3"], grid.x, gate_contact - RULE["licon.9"] - RULE["psdm.5a"])
    unit.paint("psd", tap)
    contact = unit.paint("psc", Box.centred(grid.source_x, tap.cy, RULE["licon.1"], RULE["licon.1"]))
    unit.paint("li", Box(contact.x0, contact.y0 - RULE["li.5"], contact.x1, source.y0))
    unit.boundary = Box(0, 0, grid.x, grid.y)
    return unit


def tie_layout(design):
    """The vss stack of a dummy's place, landing on the dummy's met1 plate, and a via that ties
    the dummy's drain strip to the vss rail."""
    grid = pitch(design)
    tie = Layout(TIE)
    for x in (grid.source_x, grid.drain_x):
        tie.paint("m1", Box.centred(x, grid.vss_y, *DRAIN_PAD))
    _via(tie, grid.drain_x, grid.vss_y)
    _stack(tie, grid)
    tie.boundary = Box(0, 0, grid.x, grid.y)
    return tie


# routing

@dataclass
class Run:
    net: str
    row: int
    vias: list                 # drain x of the units joined here
    x0: float = 0.0
    x1: float = 0.0
    slot: int = -1


@dataclass
class Routing:
    places: dict               # (row, column) -> drain net
    jumpers: list              # (column, lower row) of drains joined in met1
    tracks: dict               # net -> x of its met3 track
    runs: list = field(default_factory=list)


def _groups(places):
    """Same-net units stacked in one column, as (net, column, rows)."""
    found = []
    for column in range(1, SIDE + 1):
        rows = []
        for row in range(1, SIDE + 2):
            net = places.get((row, column))
            if rows and net != places[rows[-1], column]:
                found.append((places[rows[-1], column], column, rows))
                rows = []
            if net is not None:
                rows.append(row)
    return found


def route_drains(grid, seg_units):
    """Jumpers, run rows, met3 tracks and met2 slots for every drain net."""
    places = {place_of(unit): net_of(unit.owner) for unit in seg_units}
    groups = _groups(places)
    jumpers = [(column, row) for _, column, rows in groups for row in rows[:-1]]

    # each group joins one run of its net; pick rows that reach every group, fewest first
    load = {row: 0 for row in range(1, SIDE + 1)}
    runs = []
    by_net = {}
    for net, column, rows in groups:
        by_net.setdefault(net, []).append((column, rows))
    for net, members in by_net.items():
        waiting = list(members)
        while waiting:
            candidates = sorted({row for _, rows in waiting for row in rows})
            best = max(candidates, key=lambda row: (sum(row in rows for _, rows in waiting), -load[row], -row))
            joined = [member for member in waiting if best in member[1]]
            waiting = [member for member in waiting if best not in member[1]]
            runs.append(Run(net, best, sorted(column * grid.x + grid.drain_x for column, _ in joined)))
            load[best] += 1

    # one met3 track a net: nets with the narrowest span choose first, nearest their centre
    free = [snap(column * grid.x + offset) for column in range(SIDE + 2) for offset in grid.tracks]
    span = {}
    for run in runs:
        low, high = span.get(run.net, (run.vias[0], run.vias[-1]))
        span[run.net] = (min(low, run.vias[0]), max(high, run.vias[-1]))
    tracks = {}
    for net in sorted(span, key=lambda net: (span[net][1] - span[net][0], net)):
        low, high = span[net]
        if not free:
            raise RouteError(f"no met3 track is left for {net}")
        best = min(free, key=lambda x: (max(low - x, x - high, 0), abs(x - (low + high) / 2)))
        free.remove(best)
        tracks[net] = best

    # slots: runs of a row that overlap take different slots
    for row in range(1, SIDE + 1):
        here = [run for run in runs if run.row == row]
        for run in here:
            run.x0 = snap(min(run.vias[0], tracks[run.net]) - RUN_END)
            run.x1 = snap(max(run.vias[-1], tracks[run.net]) + RUN_END)
        ends = []
        for run in sorted(here, key=lambda run: run.x0):
            for slot, end in enumerate(ends):
                if end + RUN_GAP <= run.x0:
                    run.slot, ends[slot] = slot, run.x1
                    break
            else:
                run.slot = len(ends)
                ends.append(run.x1)
        if len(ends) > len(grid.slots):
            raise RouteError(f"unit row {row} needs {len(ends)} met2 slots, {len(grid.slots)} are drawn")
    return Routing(places, jumpers, tracks, runs)


def core_layout(design, seg, dummies):
    grid = pitch(design)
    routing = route_drains(grid, units(design, seg))
    core = Layout(CORE)
    top = (SIDE + 2) * grid.y

    core.place(dummies.name, "Xdummies", 0, 0)
    for row, column in rings.ring_positions(SIDE, SIDE):
        core.place(TIE, f"t_{row}_{column}", column * grid.x, row * grid.y)
    for unit in units(design, seg):
        row, column = place_of(unit)
        core.place(UNIT, unit.name, column * grid.x, row * grid.y)

    # drains of a column joined in met1
    for column, row in routing.jumpers:
        x0, x1 = (column * grid.x + edge for edge in grid.drain_strip)
        core.paint("m1", Box(x0, (row + 1) * grid.y - 0.3, x1, (row + 1) * grid.y + 0.3))

    # runs, their drain vias and their via2 to the net's track
    lowest = {}
    for run in routing.runs:
        y = snap(run.row * grid.y + grid.slots[run.slot])
        core.paint("m2", Box(run.x0, y - RUN_WIDTH / 2, run.x1, y + RUN_WIDTH / 2))
        for x in run.vias:
            core.paint("m1", Box.centred(x, y, *DRAIN_PAD))
            _via(core, x, y)
        core.paint("m3c", Box.centred(routing.tracks[run.net], y, VIA2_DRAWN, VIA2_DRAWN))
        lowest[run.net] = min(lowest.get(run.net, y), y)
    for net, x in routing.tracks.items():
        core.paint("m3", Box(x - TRACK_WIDTH / 2, lowest[net] - RUN_END, x + TRACK_WIDTH / 2, top))

    # vb1 comes in from the left: a spine outside the dummies feeds each row's rail, and the
    # shielded route meets it at the middle row
    spine = Box(-SPINE_GAP - SPINE_WIDTH, grid.y + grid.vb1_y - RUN_WIDTH / 2,
                -SPINE_GAP, SIDE * grid.y + grid.vb1_y + RUN_WIDTH / 2)
    core.paint("m2", spine)
    for row in range(1, SIDE + 1):
        y = row * grid.y + grid.vb1_y
        core.paint("m2", Box(spine.x0, y - RUN_WIDTH / 2, grid.x + 0.1, y + RUN_WIDTH / 2))
    sizes = route.sizes(design)
    y = entry_y(grid)
    entry = core.paint("m2", Box(spine.x0 - ENTRY, y - sizes.bias / 2, spine.x1, y + sizes.bias / 2))

    # the route's met1 plate goes on under the spine to the dummy's plate, which ties the shield
    # to the mesh rather than through the guard ring alone
    core.paint("m1", Box(entry.x0, y - sizes.half, grid.x / 2, y + sizes.half))

    # the core's boundary starts at its origin, as the LEF of a placed cell expects; the array's
    # top cell is drawn with the dummies' place (0, 0) as its origin
    core.boundary = Box(entry.x0, 0, (SIDE + 2) * grid.x, top)
    core.routing = routing
    core.dummies_at = -entry.x0
    core.translate(core.dummies_at, 0)
    return core


def entry_y(grid):
    """Height of the middle row's vb1 rail, where the shielded route enters the core."""
    return (SIDE // 2) * grid.y + grid.vb1_y


def layout(design, seg):
    """The array's description, its top cell and the cells it places, in drawing order."""
    tiler.check_segmentation(seg)
    cell = describe(design, seg)
    grid = pitch(design)
    dummy_cell, dummies = rings.dummy_ring_core(design, SIDE, SIDE, DUMMIES)
    label_tracks(dummy_cell, dummies)
    core = core_layout(design, seg, dummies)

    top = Layout(NAME)
    top.place(CORE, "Xcore", -core.dummies_at, 0)
    placed = core.boundary.moved(-core.dummies_at, 0)
    outer = guard_ring(top, placed.grow(RING_CLEARANCE))

    # drain nets leave at the top on met3
    for net, x in core.routing.tracks.items():
        lead = Box(x - TRACK_WIDTH / 2, placed.y1 - 1.0, x + TRACK_WIDTH / 2, outer.y1)
        top.paint("m3", lead)
        top.port(net, "m3", Box(lead.x0, lead.y1 - TRACK_WIDTH, lead.x1, lead.y1),
                 "inout" if net == SPARE_NET else "out", "signal")

    # vb1 comes down the left side in the shielded route from the cell's top edge, where the next
    # route continues it, turns in over the guard ring and ends at the core's edge
    sizes = route.sizes(design)
    turn = snap(placed.x0 - outer.x0 + ROUTE_GAP + sizes.half)
    edge = outer.y1 + CELL_MARGIN
    leg = Layout("vb1_route")
    route.shielded_route(leg, "vb1", snap(edge - entry_y(grid)), sizes, turn=turn)
    leg.translate(placed.x0 - sizes.half - turn, entry_y(grid) - sizes.half)
    top.shapes += leg.shapes
    top.shields += leg.shields
    x = placed.x0 - turn
    top.port("vb1", "m2", Box(x - sizes.bias / 2, edge - sizes.bias, x + sizes.bias / 2, edge), "in", "signal")

    # the vss pin is a met5 bar across the bottom dummy row, over the ends of the met5 stripes, so
    # that the level above can bring the full current in along the whole edge
    bar = top.paint("m5", Box(0, 0, (SIDE + 2) * grid.x, VSS_BAR))
    top.port("vss", "m5", bar, "inout", "ground")

    # the dummies' bottom vss track ties the ring at the left
    track = dummies.tracks["vss", "up"]
    top.paint("m2", Box(outer.x0, track.y0, 0.3, track.y1))
    _via(top, snap(outer.x0 + RING_WIDTH / 2), track.cy)

    top.boundary = Box(x - sizes.half - CELL_MARGIN, outer.y0 - CELL_MARGIN, outer.x1 + CELL_MARGIN, edge)
    top.translate(-top.boundary.x0, -top.boundary.y0)
    return cell, top, [unit_layout(design), tie_layout(design), dummies, core]


# abutment: two arrays with their right-hand dummy edges against each other, the second mirrored

SIDES = ("left", "right")


def abut_describe(array):
    ports, instances = [], []
    for index, side in enumerate(SIDES):
        pins = {port.name: port.name if port.name == "vss" else f"{port.name}_{index}" for port in array.ports}
        ports += [Port(pins[port.name], port.direction) for port in array.ports if port.name != "vss"]
        instances.append(Instance(f"{NAME}_{side}", NAME, pins))
    ports.append(Port("vss", "inout"))
    return Cell(f"abut_{NAME}", ports, instances=instances)


def abut_layout(array, drawn):
    width, height = drawn.boundary.width, drawn.boundary.height
    cell = Layout(f"abut_{NAME}")
    for index, side in enumerate(SIDES):
        cell.place(NAME, f"{NAME}_{side}", index * width, 0, "h" if index else "0")
        for text, layer, box, direction, use in drawn.labels:
            if text == "vss" and index:
                continue
            placed = Box(2 * width - box.x1, box.y0, 2 * width - box.x0, box.y1) if index else box
            # the label gets metal of its own, so that a hierarchical extraction names the net here
            cell.paint(layer, placed)
            cell.port(text if text == "vss" else f"{text}_{index}", layer, placed, direction, use)

    # the two rings meet only through the substrate, so join them across the seam in met1, and
    # join the vss bars in met5
    ring, band = drawn.ring, drawn.ring_band
    for y in (ring.y0 + band / 2 + 0.5, ring.y1 - band / 2 - 0.5, ring.cy):
        cell.paint("m1", Box(ring.x1 - band, y - 0.5, 2 * width - ring.x1 + band, y + 0.5))
    bar = next(box for text, _, box, *_ in drawn.labels if text == "vss")
    cell.paint("m5", Box(bar.x1 - bar.height, bar.y0, 2 * width - bar.x1 + bar.height, bar.y1))
    cell.boundary = Box(0, 0, 2 * width, height)
    return cell
