"""Switch cells: the cascode and switch pair of one MSB cell or one binary bit, with the row-column
gate and the synchronized driver that steer it."""

import math

from ..design import SWITCH_CELLS, TRANSISTOR_MIN_W_UM
from ..layout import logic, route
from ..layout.devices import mcon, transistor
from ..layout.guard import label_tracks
from ..layout.row import CELL_MARGIN, DEVICE_GAP, RING_CLEARANCE, RING_WIDTH, TRACK_PITCH, TRACK_WIDTH, _ring, _via
from ..layout.rules import RULE, VIA1_DRAWN, VIA2_DRAWN, snap
from ..layout.tcl import Box, Layout
from ..netlist import NFET, PFET, Cell, Device, Instance, Port
from . import tiler
from .logic import DRIVER, RAILS

GATE = "aoi21"
MSB = "switch_msb"
BITS = tiler.BITS
DEVICES = ("cascode", "switch")

# the cells that the sizing file sizes, and those of every SEG: the binary cells at SEG are
# switch_bit0 to switch_bit{BITS - 1 - SEG}
NAMES = SWITCH_CELLS
ALL = (MSB,) + tuple(f"switch_bit{bit}" for bit in range(BITS - min(tiler.SEGMENTATIONS)))

# the gate: the crossing column of y stands at the left, so b's pad is pushed 0.06 um towards a2's
# and the two are staggered in y
GATE_PORTS = [Port("a1", "in"), Port("a2", "in"), Port("b", "in"), Port("y", "out")]
GATE_N = ["y", "b", "vss", "a2", "mid", "a1", "y"]
GATE_P = ["y", "b", "pmid", "a2", "vddd", "a1", "pmid"]
Y_TRACK = 1.2
PMID_TRACK = 3.4
PAD = 0.29

# M2 stands between the switches, so that inp and inn reach vb2 alike
ORDER = ["M3", "M2", "M4"]
SOURCE_DRAIN = ["outp", "outn", "src", "tail"]
TRACK_END = 0.3
CORE_MARGIN = 0.3
ROUTE_LENGTH = 2.0

# unit inverters in parallel on the driver's d: with clk high its latch is written through a pass
# gate against the keeper's nfet, and one unit inverter loses that fight at ff_m40 and sf_27
DATA_DRIVERS = 2

# metal round a via, long enough along y for the one-sided enclosure (via.5a, m2.5, via2.4a) and
# wide enough in met3 for met3.4
VIA1_LONG = 0.33
VIA2_LONG = 0.37
LEAD = VIA2_DRAWN + 2 * (RULE["m3.4"] - RULE["via2.4"])
LEAD_STEP = 0.25
ON_ACCESS_Y = 2.87
OFF_LANE_Y = 0.8

# the two guard rings stand apart by more than difftap.3, so that neither draws over the other's
# contacts, and met1 bridges the gap
RING_GAP = 0.3

# met3 runs at least this far up from a via2, for met3's minimum area (met3.6)
MET3_LEG = 0.75


def names(seg):
    """The switch cells that exist at seg: switch_msb and one cell a binary bit."""
    tiler.check_segmentation(seg)
    return [MSB] + [f"switch_bit{bit}" for bit in range(BITS - seg)]


def _segmentation(design, seg):
    return design["dac.thermometer_bits"] if seg is None else seg


def units(name, design, seg=None):
    """Unit sources that the cell steers: 2^(N - SEG) for an MSB cell, 2^b for binary bit b."""
    if name == MSB:
        return 1 << (design["dac.bits"] - _segmentation(design, seg))
    return 1 << int(name.removeprefix("switch_bit"))


def widest_finger(design):
    """The widest finger of any device in the sizing file's switch tables."""
    return max(design.values[name][f"{device}_w_um"] / design.values[name][f"{device}_fingers"]
               for name in NAMES for device in DEVICES)


def widened(count, design):
    """M2, M3 and M4 of a cell of count units: the unit_cell's devices widened by count at the unit's
    lengths, in the fewest fingers no wider than the sizing file's widest, an even number for the
    switches."""
    unit, widest = design.values["unit_cell"], widest_finger(design)
    size = {}
    for device in DEVICES:
        width = count * unit[f"{device}_w_um"]
        # rounded first, so that a width of exactly n fingers is not pushed to n + 1 by its last bit
        fingers = max(1, math.ceil(round(width / widest, 9)))
        if device == "switch":
            fingers += fingers % 2
        if width / fingers < TRANSISTOR_MIN_W_UM:
            raise ValueError(f"{count} units give {device} fingers of {width / fingers:g} um, below "
                             f"{TRANSISTOR_MIN_W_UM} um")
        size.update({f"{device}_w_um": width, f"{device}_l_um": unit[f"{device}_l_um"],
                     f"{device}_fingers": fingers})
    return size


def sizes(name, design, seg=None):
    """The cell's table in the sizing file, which holds at the file's SEG, and otherwise the widened
    unit."""
    seg = _segmentation(design, seg)
    if name not in names(seg):
        raise ValueError(f"{name} does not exist at SEG {seg}, whose switch cells are {', '.join(names(seg))}")
    if name in NAMES and (name != MSB or seg == design["dac.thermometer_bits"]):
        return design.values[name]
    return widened(units(name, design, seg), design)


# the row-column gate

def gate_describe(design):
    size = design.values[GATE]
    length = design["logic.length_um"]
    n, p = size["nfet_w_um"], size["pfet_w_um"]
    devices = [
        Device("MN1", NFET, n, length, d="y", g="a1", s="mid", b="vss"),
        Device("MN2", NFET, n, length, d="mid", g="a2", s="vss", b="vss"),
        Device("MN3", NFET, n, length, d="y", g="b", s="vss", b="vss"),
        Device("MP1", PFET, p, length, d="pmid", g="a1", s="vddd", b="vddd"),
        Device("MP2", PFET, p, length, d="pmid", g="a2", s="vddd", b="vddd"),
        Device("MP3", PFET, p, length, d="y", g="b", s="pmid", b="vddd"),
    ]
    return Cell(GATE, GATE_PORTS + list(RAILS), devices)


def gate_plan(design):
    size = design.values[GATE]
    low = snap(logic.NFET_BOTTOM + size["nfet_w_um"] + logic.PAD_CLEARANCE)
    high = snap(logic.PFET_TOP - size["pfet_w_um"] - logic.PAD_CLEARANCE)
    if high - low < PAD + RULE["m1.2"]:
        raise ValueError(f"{GATE}: the gate pads need {PAD + RULE['m1.2']:g} um between the nfets and the "
                         f"pfets to stagger, and have {high - low:g} um")
    return logic.Plan(n=list(GATE_N), p=list(GATE_P),
                      tracks={"y": Y_TRACK, "pmid": PMID_TRACK, "a1": low, "a2": low, "b": high})


def gate_layout(design):
    cell = gate_describe(design)
    drawn = logic.draw(cell, gate_plan(design))

    # each input pad gets a met1 square, for met1's minimum area and for a via from above
    for text, _, box, *_ in list(drawn.labels):
        if text in ("a1", "a2", "b"):
            drawn.paint("m1", Box.centred(box.cx, box.cy, PAD, PAD))
    return cell, drawn


# the switch cell's description

def logic_instances(name):
    """(instance, cell, pins) of the logic row, left to right, rails left out."""
    if name == MSB:
        inputs = {"a1": "previous_row", "a2": "column", "b": "row"}
    else:
        inputs = {"a1": "data", "a2": "vddd", "b": "vss"}
    inverters = [(f"invert_{index}", "inverter", {"a": "off", "y": "on"}) for index in range(DATA_DRIVERS)]
    return [("gate", GATE, {**inputs, "y": "off"})] + inverters + driver()


def driver():
    return [("driver", DRIVER, {"d": "on", "clk": "clk", "inp": "inp", "inn": "inn"})]


def ports(name):
    inputs = ["row", "previous_row", "column"] if name == MSB else ["data"]
    return ([Port("outp", "out"), Port("outn", "out"), Port("src", "inout"), Port("vb2", "in")]
            + [Port(net, "in") for net in inputs] + [Port("clk", "in")] + list(RAILS))


def describe(name, design, seg=None):
    if name not in ALL:
        raise ValueError(f"no switch cell {name}")
    size = sizes(name, design, seg)
    cascode = dict(model=NFET, w=size["cascode_w_um"], l=size["cascode_l_um"], nf=size["cascode_fingers"])
    switch = dict(model=NFET, w=size["switch_w_um"], l=size["switch_l_um"], nf=size["switch_fingers"])
    devices = [
        Device("M2", d="tail", g="vb2", s="src", b="vss", **cascode),
        Device("M3", d="outp", g="inp", s="tail", b="vss", **switch),
        Device("M4", d="outn", g="inn", s="tail", b="vss", **switch),
    ]
    instances = [Instance(instance, cell, {**pins, "vddd": "vddd", "vss": "vss"})
                 for instance, cell, pins in logic_instances(name)]
    return Cell(name, ports(name), devices, instances)


# the core: M4, M2 and M3 in a row, sources and drains on met2 tracks above, gates on vias below

def core_layout(cell, bias):
    core = Layout(f"{cell.name}_core")
    devices = {device.name: device for device in cell.devices}
    terminals, extents = [], {}
    x = 0.0
    for name in ORDER:
        found, extent = transistor(core, x, 0.0, devices[name])
        terminals += found
        extents[name] = extent
        x = snap(extent.x1 + DEVICE_GAP)
    top = max(extent.y1 for extent in extents.values())
    bottom = min(extent.y0 for extent in extents.values())

    # tracks
    half = VIA1_DRAWN / 2
    for index, net in enumerate(SOURCE_DRAIN):
        y0 = snap(top + 0.30 + index * TRACK_PITCH)
        xs = [terminal.box.cx for terminal in terminals if terminal.net == net and terminal.side == "up"]
        core.tracks[net, "up"] = core.paint("m2", Box(min(xs) - TRACK_END, y0, max(xs) + TRACK_END, y0 + TRACK_WIDTH))
    for terminal in terminals:
        if terminal.side != "up":
            continue
        track = core.tracks[terminal.net, "up"]
        cx = terminal.box.cx
        core.paint("m1", Box(cx - half, terminal.box.y0 + 0.1, cx + half, track.cy + half + 0.03))
        _via(core, cx, track.cy)

    # one via on each gate bar at its device's centre; the switches' gates go on up to met3
    gates = {}
    for name in ORDER:
        device, extent = devices[name], extents[name]
        pad = next(terminal.box for terminal in terminals if terminal.side == "down" and terminal.net == device.g)
        cx, cy = snap(extent.cx), snap(pad.cy)
        _via1(core, cx, cy)
        if name != "M2":
            _via2(core, cx, cy)
            core.paint("m3", Box(cx - LEAD / 2, cy - LEAD / 2, cx + LEAD / 2, cy + MET3_LEG))
        gates[device.g] = (cx, cy)

    left = min(min(extent.x0 for extent in extents.values()), min(box.x0 for box in core.tracks.values()))
    right = max(max(extent.x1 for extent in extents.values()), max(box.x1 for box in core.tracks.values()))
    ceiling = max(box.y1 for box in core.tracks.values())
    core.boundary = Box(left, bottom - CORE_MARGIN, right, ceiling + CORE_MARGIN)
    core.gates = gates

    # vb2 drops from the core's lower edge onto the cascode's gate
    x, y = gates["vb2"]
    core.paint("m2", Box(x - bias / 2, core.boundary.y0, x + bias / 2, y))
    return core


def _translate_core(core):
    dx, dy = -core.boundary.x0, -core.boundary.y0
    core.translate(dx, dy)
    core.gates = {net: (snap(x + dx), snap(y + dy)) for net, (x, y) in core.gates.items()}


# the logic row, with its guard ring

def _via1(layout, x, y):
    _via(layout, x, y)
    for layer in ("m1", "m2"):
        layout.paint(layer, Box.centred(x, y, VIA1_DRAWN, VIA1_LONG))


def _via2(layout, x, y):
    layout.paint("m3c", Box.centred(x, y, VIA2_DRAWN, VIA2_DRAWN))
    layout.paint("m2", Box.centred(x, y, VIA2_DRAWN, VIA2_LONG))
    layout.paint("m3", Box.centred(x, y, LEAD, LEAD))


def _stack(layout, x, y, li=False, up=True):
    """A via from a met1 port up to met2, on an mcon where the port is on li, and on to met3."""
    if li:
        mcon(layout, x, y)
    _via1(layout, x, y)
    if up:
        _via2(layout, x, y)


def _lane(layout, points):
    """met2 along a path of points, one via wide."""
    half = VIA1_DRAWN / 2
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        layout.paint("m2", Box(min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half))


def _label(drawn, text):
    return next(box for name, _, box, *_ in drawn.labels if name == text)


def logic_layout(name, layouts, origin, ring_inner, top):
    """The logic row of cell name with its left end at origin, its ring round ring_inner, and its
    wiring; returns the layout in top coordinates with the x of its driver outputs and input leads."""
    x0, y0 = origin
    row = Layout(f"{name}_logic")
    placed = {}
    x = x0
    for instance, cell, pins in logic_instances(name):
        row.place(cell, instance, x, y0)
        placed[instance] = (x, layouts[cell])
        x = snap(x + layouts[cell].boundary.width)
    width = snap(x - x0)

    def at(instance, port):
        ox, drawn = placed[instance]
        box = _label(drawn, port)
        return box.moved(ox, y0)

    # ring, and the vss rail out to it at both ends; vddd stays inside
    _ring(row, ring_inner)
    rail = Box(ring_inner.x0 - 0.1, y0, ring_inner.x1 + 0.1, y0 + logic.RAIL)
    row.paint("m1", Box(rail.x0, rail.y0, x0, rail.y1))
    row.paint("m1", Box(x0 + width, rail.y0, rail.x1, rail.y1))

    # off from the gate's y track under to the inverters, and on from their outputs over to the
    # driver's d track, so that the two lanes never meet
    half = VIA1_DRAWN / 2
    inverters = [f"invert_{index}" for index in range(DATA_DRIVERS)]
    out, data = at("gate", "y"), at("driver", "d")
    start, low = (snap(out.x1 - 0.145), out.cy), y0 + OFF_LANE_Y
    _via1(row, *start)
    _lane(row, [start, (start[0], low)])
    for inverter in inverters:
        pad = at(inverter, "a")
        _stack(row, pad.cx, pad.cy, li=True, up=False)
        _lane(row, [(start[0], low), (pad.cx, low), (pad.cx, pad.cy)])
    high, end = y0 + ON_ACCESS_Y, (snap(data.x0 + 0.145), data.cy)
    for inverter in inverters:
        strip = at(inverter, "y")
        _stack(row, strip.cx, high, li=True, up=False)
        _lane(row, [(strip.cx, high), (end[0], high)])
    _via1(row, *end)
    _lane(row, [(end[0], high), end])

    # clk up to the top edge
    leads = {}
    clock = at("driver", "clk")
    point = (snap(clock.x1 - 0.155), clock.cy)
    _stack(row, *point)
    leads["clk"] = point

    # driver outputs from the middle of their tracks down in met3 and out at the row's lower edge
    outputs = {}
    outer = ring_inner.grow(RING_WIDTH)
    for net in ("inp", "inn"):
        track = at("driver", net)
        x = snap(track.cx)
        _stack(row, x, track.cy)
        row.paint("m3", Box(x - LEAD / 2, outer.y0, x + LEAD / 2, track.cy))
        outputs[net] = x

    # the gate's inputs: leads spread apart in met2 and up in met3, or tied to the rails
    pads = {port: at("gate", port) for port in ("a1", "a2", "b")}
    pins = dict(logic_instances(name)[0][2])
    offsets = {"b": -LEAD_STEP, "a2": 0.0, "a1": LEAD_STEP}
    for port, pad in pads.items():
        net = pins[port]
        _via1(row, pad.cx, pad.cy)
        if net in ("vss", "vddd"):
            level = y0 + logic.RAIL / 2 if net == "vss" else y0 + logic.ROW_HEIGHT - logic.RAIL / 2
            _via1(row, pad.cx, level)
            _lane(row, [(pad.cx, pad.cy), (pad.cx, level)])
            continue
        lead = (snap(pad.cx + offsets[port]), pad.cy)
        _via2(row, *lead)
        _lane(row, [(pad.cx, pad.cy), lead])
        leads[net] = lead

    for point in leads.values():
        row.paint("m3", Box(point[0] - LEAD / 2, point[1] - VIA2_DRAWN / 2, point[0] + LEAD / 2, top))

    # vddd up to the top edge in met2, over the driver's latch
    cx = snap(clock.cx)
    level = y0 + logic.ROW_HEIGHT - logic.RAIL / 2
    _via1(row, cx, level)
    strap = row.paint("m2", Box(cx - TRACK_WIDTH / 2, level - half, cx + TRACK_WIDTH / 2, top))

    row.boundary = Box(outer.x0, outer.y0, outer.x1, top)
    return row, outputs, leads, strap, width


def row_width(name, layouts):
    return snap(sum(layouts[cell].boundary.width for _, cell, _ in logic_instances(name)))


def output_offsets(name, layouts):
    """x of the driver's inp and inn pins from the row's left end, where their leads go down."""
    found = {}
    x = 0.0
    for instance, cell, pins in logic_instances(name):
        for port, net in pins.items():
            if net in ("inp", "inn"):
                found[net] = snap(x + snap(_label(layouts[cell], port).cx))
        x += layouts[cell].boundary.width
    return found


# the switch cell

def layout(name, design, layouts, seg=None):
    """The cell's description, its top cell and the cells it places that must be drawn first.

    layouts holds the drawn logic cells."""
    cell = describe(name, design, seg)
    core = core_layout(cell, route.sizes(design).bias)
    _translate_core(core)
    label_tracks(cell, core)
    width, height = core.boundary.width, core.boundary.height

    top = Layout(name)
    top.place(core.name, "Xcore", 0, 0)

    # the logic row above the core, its driver outputs mirrored about the cascode's gate
    offsets = output_offsets(name, layouts)
    centre = core.gates["vb2"][0]
    row_x = snap(centre - (offsets["inn"] + offsets["inp"]) / 2)
    row_w = row_width(name, layouts)
    low_x = min(0.0, row_x) - RING_CLEARANCE
    high_x = max(width, row_x + row_w) + RING_CLEARANCE

    # the analog ring round the core, and the logic ring above it, joined in met1
    analog = Box(low_x, -RING_CLEARANCE, high_x, height + RING_CLEARANCE)
    _ring(top, analog)
    gap = snap(analog.y1 + RING_WIDTH)
    row_y = snap(gap + RING_GAP + RING_WIDTH + RING_CLEARANCE)
    logic_inner = Box(low_x, gap + RING_GAP + RING_WIDTH, high_x, row_y + logic.ROW_HEIGHT + RING_CLEARANCE)
    top.paint("m1", Box(low_x, gap - RING_WIDTH / 2, high_x, gap + RING_GAP + RING_WIDTH / 2))
    ceiling = snap(logic_inner.y1 + RING_WIDTH + CELL_MARGIN)
    row, outputs, leads, strap, _ = logic_layout(name, layouts, (row_x, row_y), logic_inner, ceiling)
    box = row.boundary
    row.translate(-box.x0, -box.y0)
    top.place(row.name, "Xlogic", box.x0, box.y0)

    # inp and inn down from the driver to the switches' gates, jogging over the core
    jog = snap(gap + RING_GAP / 2)
    for net, x in outputs.items():
        gx, gy = core.gates[net]
        top.paint("m3", Box(x - LEAD / 2, jog - LEAD / 2, x + LEAD / 2, box.y0))
        top.paint("m3", Box(min(x, gx) - LEAD / 2, jog - LEAD / 2, max(x, gx) + LEAD / 2, jog + LEAD / 2))
        top.paint("m3", Box(gx - LEAD / 2, gy - VIA2_DRAWN / 2, gx + LEAD / 2, jog + LEAD / 2))

    # vb2 up from the bottom edge in the shielded route, which ends at the core's edge
    sizes = route.sizes(design)
    leg = Layout("vb2_route")
    route.shielded_route(leg, "vb2", ROUTE_LENGTH, sizes)
    leg.translate(centre - sizes.half, -ROUTE_LENGTH)
    top.shapes += leg.shapes
    top.shields += leg.shields

    outer_x0, outer_x1 = low_x - RING_WIDTH - CELL_MARGIN, high_x + RING_WIDTH + CELL_MARGIN
    floor = -ROUTE_LENGTH

    # ports: sources and drains on met2 at the left edge, outputs through to the right edge
    for net in ("outp", "outn", "src"):
        track = core.tracks[net, "up"]
        right = outer_x1 if net != "src" else track.x1
        top.paint("m2", Box(outer_x0, track.y0, right, track.y1))
    labels = {}
    for net in ("outp", "outn", "src"):
        track = core.tracks[net, "up"]
        labels[net] = ("m2", Box(outer_x0, track.y0, outer_x0 + TRACK_WIDTH, track.y1))
    labels["vb2"] = ("m2", Box(centre - sizes.bias / 2, floor, centre + sizes.bias / 2, floor + sizes.bias))
    for net, (x, _) in leads.items():
        labels[net] = ("m3", Box(x - LEAD / 2, ceiling - LEAD, x + LEAD / 2, ceiling))
    labels["vddd"] = ("m2", Box(strap.x0, ceiling - TRACK_WIDTH, strap.x1, ceiling))
    corner = centre - sizes.half
    labels["vss"] = ("m3", Box(corner, floor, corner + RULE["m3.1"], floor + RULE["m3.1"]))
    for port in cell.ports:
        layer, shape = labels[port.name]
        use = {"vss": "ground", "vddd": "power"}.get(port.name, "signal")
        # the label gets metal of its own, so that a hierarchical extraction names the net here
        top.paint(layer, shape)
        top.port(port.name, layer, shape, port.direction, use)

    top.boundary = Box(outer_x0, floor, outer_x1, ceiling)
    top.translate(-top.boundary.x0, -top.boundary.y0)
    return cell, top, [core, row]
