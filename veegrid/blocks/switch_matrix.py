"""The switch matrix: the decoder block, a 2^r by 2^c grid of MSB switch cells with its last place
unused, and a row of binary switch cells."""

from ..layout import route
from ..layout.rules import snap
from ..layout.tcl import Box, Layout
from ..netlist import Cell, Instance, Port
from . import decoder, tiler
from . import switch
from .switch import LEAD, _via2

NAME = "switch_matrix"
MSB = "switch_msb"


def grid(seg):
    """(row, column, k) of each MSB cell, k = 2^c row + column + 1 from 1 to 2^SEG - 1."""
    rows, columns, _ = decoder.split(seg)
    return [(row, column, (row << columns) + column + 1)
            for row in range(1 << rows) for column in range(1 << columns)
            if (row << columns) + column + 1 < 1 << seg]


def msb_pins(seg, row, column):
    """Row, previous row and column lines of cell (row, column): the last row line, the row line
    before row 0 and the last column line are constant."""
    rows, columns, _ = decoder.split(seg)
    return {
        "row": f"row{row}" if row < (1 << rows) - 1 else "vss",
        "previous_row": f"row{row - 1}" if row > 0 else "vddd",
        "column": f"col{column}" if column < (1 << columns) - 1 else "vss",
    }


def switch_cells(seg):
    return list(switch.names(seg))


def ports(seg):
    _, _, binary = decoder.split(seg)
    return ([Port("outp", "out"), Port("outn", "out")]
            + [Port(f"k{k}", "inout") for _, _, k in grid(seg)]
            + [Port(f"b{bit}", "inout") for bit in range(binary)]
            + [Port("vb2", "in")]
            + [Port(f"d{bit}", "in") for bit in range(tiler.BITS - 1, -1, -1)]
            + [Port("clk", "in"), Port("vddd", "inout"), Port("vss", "inout")])


def describe(seg):
    _, _, binary = decoder.split(seg)
    rails = {"vddd": "vddd", "vss": "vss"}
    common = {"outp": "outp", "outn": "outn", "vb2": "vb2", **rails}
    pins = {port.name: port.name for port in decoder.ports(seg)}
    instances = [Instance("decode", decoder.NAME, pins)]
    for row, column, k in grid(seg):
        instances.append(Instance(f"cell{k}", MSB, {**common, "src": f"k{k}", **msb_pins(seg, row, column),
                                                    "clk": f"clk{row}"}))
    for bit in range(binary):
        instances.append(Instance(f"bit{bit}", f"switch_bit{bit}",
                                  {**common, "src": f"b{bit}", "data": f"bit{bit}", "clk": "clkb"}))
    return Cell(NAME, ports(seg), instances=instances)


# drawing

VIA3 = 0.32
VIA3_MET3 = 0.38
VIA4 = 1.18
VIA4_MET4 = 1.2
WIRE = 0.4
TRACK_STEP = 0.8
RISER_STEP = 0.75
BUS_STEP = 0.8
STRAP = 1.6
STRAP_GAP = 1.6
OUT_STRAP = 2.0

# channel above a row of cells: riser vias this far in from its edges, tracks after a margin
RISER_VIA = 0.5
CHANNEL_MARGIN = 1.0

BOTTOM = 3.0
BIT_GAP = 2.0
BAND_OVERHANG = 1.2
BUS_GAP = 2.6
POWER_GAP = 2.0
RIGHT_GAP = 0.4
SPINE_GAP = 0.6
MARGIN = 0.2
STACK_STEP = 0.55

# met3 space, plus the wider landing of a via3 on a pin stub
CLEAR = 0.33


class MatrixError(ValueError):
    pass


def _via3(layout, x, y):
    layout.paint("via3", Box.centred(x, y, VIA3, VIA3))
    layout.paint("m3", Box.centred(x, y, VIA3_MET3, VIA3_MET3))
    layout.paint("m4", Box.centred(x, y, WIRE, WIRE))


def _via4(layout, x, y):
    layout.paint("m4", Box.centred(x, y, VIA4_MET4, VIA4_MET4))
    layout.paint("via4", Box.centred(x, y, VIA4, VIA4))


def flat_shapes(layout, layouts, dx=0.0, dy=0.0):
    """(layer, box) of layout and of every cell it places that layouts holds."""
    shapes = [(layer, box.moved(dx, dy)) for layer, box in layout.shapes]
    for placement in layout.placements:
        child = layouts.get(placement.cell)
        if child is not None:
            shapes += flat_shapes(child, layouts, dx + placement.x, dy + placement.y)
    return shapes


class Part:
    """A placed switch cell: its drawn pins, met3 and src track, in its own coordinates."""

    def __init__(self, name, drawn, layouts):
        self.name = name
        self.drawn = drawn
        self.width, self.height = drawn.boundary.width, drawn.boundary.height
        self.pins = {text: (layer, box) for text, layer, box, *_ in drawn.labels}
        shapes = flat_shapes(drawn, layouts)
        self.met3 = [box for layer, box in shapes if layer in ("m3", "m3c")]
        self.via1 = [box for layer, box in shapes if layer == "m2c"]
        label = self.pins["src"][1]
        tracks = [box for layer, box in shapes if layer == "m2" and box.x0 <= label.x0 and box.y0 <= label.cy <= box.y1]
        self.src = max(tracks, key=lambda box: box.x1)
        self.outp, self.outn = self.pins["outp"][1], self.pins["outn"][1]

    def source_via(self, keep_out=()):
        """x of the via stack on the src track: clear of the cell's met3 and via1, and of keep_out."""
        y = self.src.cy
        x = snap(self.src.x0 + 1.0)
        while x < self.src.x1 - 0.3:
            bar = Box(x - VIA3_MET3 / 2, y - VIA3_MET3 / 2, x + STACK_STEP + VIA3_MET3 / 2, y + VIA3_MET3 / 2)
            near = [box for box in self.met3 if _apart(box, bar) < 0.3]
            near += [box for box in self.via1 if _apart(box, bar) < 0.1]
            if not near and all(other < x - 0.8 or other > x + STACK_STEP + 0.8 for other in keep_out):
                return x
            x = snap(x + 0.05)
        raise MatrixError(f"{self.name}: no place for a via on the src track")

    def channel_met3(self):
        """x spans of met3 that the cell puts in the channel above it: its top pins, and the vddd via."""
        spans = [(box.x0, box.x1) for layer, box in self.pins.values() if layer == "m3" and box.y1 >= self.height - 1e-6]
        vddd = self.pins["vddd"][1]
        spans.append((vddd.cx - LEAD / 2, vddd.cx + LEAD / 2))
        return spans


def _apart(one, other):
    """Distance between two boxes, 0 where they touch or overlap."""
    dx = max(other.x0 - one.x1, one.x0 - other.x1, 0.0)
    dy = max(other.y0 - one.y1, one.y0 - other.y1, 0.0)
    return (dx * dx + dy * dy) ** 0.5


def column_pitch(msb, msb_via, bits, bit_x, columns, rows):
    """The narrowest column pitch, from the MSB cell's width up in 0.5 um steps, that holds a riser
    for every row clear of the pins of the MSB and binary cells; and the risers' places."""
    pitch = msb.width
    while True:
        blocked = list(msb.channel_met3()) + [(msb_via - 0.2, msb_via + STACK_STEP + 0.2)]
        for part, x in zip(bits, bit_x):
            for low, high in part.channel_met3():
                for column in range(columns):
                    blocked.append((x + low - column * pitch, x + high - column * pitch))
        try:
            return pitch, riser_places(pitch, msb_via + 1.0, rows, blocked)
        except MatrixError:
            if pitch > 2 * msb.width:
                raise
            pitch = snap(pitch + 0.5)


def riser_places(width, start, count, blocked):
    """count riser x in one column from start outwards, each clear of the blocked x spans."""
    places = []
    x = snap(start)
    while len(places) < count:
        if x > width - 0.5:
            raise MatrixError(f"only {len(places)} of {count} risers fit in a column {width:g} um wide")
        if all(x + WIRE / 2 + CLEAR <= low or x - WIRE / 2 - CLEAR >= high for low, high in blocked):
            places.append(x)
            x = snap(x + RISER_STEP)
        else:
            x = snap(x + 0.05)
    return places


def channel_nets(seg, row):
    """Tracks of the channel above a row, bottom to top; row None is the binary row."""
    rows, columns, binary = decoder.split(seg)
    if row is None:
        signals = ["clkb"] + [f"bit{bit}" for bit in range(binary)]
    else:
        signals = [f"clk{row}"]
        signals += [f"row{row}"] if row < (1 << rows) - 1 else []
        signals += [f"row{row - 1}"] if row > 0 else []
        signals += [f"col{column}" for column in range((1 << columns) - 1)]
    return ["vss"] + signals + ["vddd"]


def _band(layout, x0, x1, y0, stubs, sizes):
    """A horizontal shielded vb2 run from x0, capped there, to x1, with a tee up into each stub x."""
    half, inner = sizes.half, snap(sizes.bias / 2 + sizes.gap)
    y1, cy = snap(y0 + 2 * half), snap(y0 + half)
    cap = snap(x0 - sizes.gap - sizes.side)
    for layer in ("m1", "m3"):
        layout.paint(layer, Box(cap, y0, x1, y1))
    layout.paint("m2", Box(x0, cy - sizes.bias / 2, x1, cy + sizes.bias / 2))
    sides = [Box(cap, y0, x1, y0 + sizes.side), Box(cap, y0, snap(cap + sizes.side), y1)]
    start = cap
    for x in sorted(stubs):
        sides.append(Box(start, y1 - sizes.side, snap(x - inner), y1))
        layout.paint("m2", Box(x - sizes.bias / 2, cy, x + sizes.bias / 2, y1))
        start = snap(x + inner)
    sides.append(Box(start, y1 - sizes.side, x1, y1))
    for box in sides:
        layout.paint("m2", box)
        _side_vias(layout, box)
    return cy


def _side_vias(layout, box):
    for index, (cx, cy) in enumerate(route.along(box)):
        if index % 2:
            layout.paint("m3c", Box.centred(cx, cy, 0.28, 0.28))
        else:
            layout.paint("m2c", Box.centred(cx, cy, 0.26, 0.26))


def _spine(layout, x0, tees, sizes):
    """The vertical vb2 run from the bottom edge up to the last tee, with a tee left into each band."""
    half, inner = sizes.half, snap(sizes.bias / 2 + sizes.gap)
    xc, x1 = snap(x0 + half), snap(x0 + 2 * half)
    top = snap(max(tees) + half)
    for layer in ("m1", "m3"):
        layout.paint(layer, Box(x0, 0, x1, top))
    layout.paint("m2", Box(xc - sizes.bias / 2, 0, xc + sizes.bias / 2, max(tees) + sizes.bias / 2))
    sides = [Box(x1 - sizes.side, 0, x1, top), Box(x0, snap(max(tees) + inner), x1, top)]
    start = 0.0
    for y in sorted(tees):
        sides.append(Box(x0, start, snap(x0 + sizes.side), snap(y - inner)))
        layout.paint("m2", Box(x0, y - sizes.bias / 2, xc, y + sizes.bias / 2))
        start = snap(y + inner)
    for box in sides:
        if box.height > 0:
            layout.paint("m2", box)
            _side_vias(layout, box)
    return top


def _stack(layout, x, y, step=None):
    """via2 at (x, y) on a met2 track, and via3 step to the right of it on a met3 bar."""
    step = STACK_STEP if step is None else step
    _via2(layout, x, y)
    layout.paint("m3", Box(x - VIA3_MET3 / 2, y - VIA3_MET3 / 2, x + step + VIA3_MET3 / 2, y + VIA3_MET3 / 2))
    _via3(layout, snap(x + step), y)
    return snap(x + step)


def _riser(layout, x, y_top, crossings):
    """met4 from y_top down to the bottom edge, dropping to met3 through each channel it crosses."""
    y = y_top
    for low, high in sorted(crossings, reverse=True):
        upper, lower = snap(high - RISER_VIA), snap(low + RISER_VIA)
        layout.paint("m4", Box(x - WIRE / 2, upper - WIRE / 2, x + WIRE / 2, y))
        _via3(layout, x, upper)
        layout.paint("m3", Box(x - WIRE / 2, lower, x + WIRE / 2, upper))
        _via3(layout, x, lower)
        y = lower
    layout.paint("m4", Box(x - WIRE / 2, 0, x + WIRE / 2, y))


class Row:
    def __init__(self, index, y0, height, nets, band):
        self.index = index
        self.band = y0
        self.cells = snap(y0 + band)
        self.channel = (snap(self.cells + height), snap(self.cells + height + 2 * CHANNEL_MARGIN + len(nets) * TRACK_STEP))
        self.tracks = {net: snap(self.channel[0] + CHANNEL_MARGIN + (slot + 0.5) * TRACK_STEP)
                       for slot, net in enumerate(nets)}
        self.reach = {}   # net: (leftmost, rightmost) x the track must span


def layout(design, seg, parts, drawn_decoder):
    """The matrix's description and top cell; parts holds a Part for each switch cell."""
    cell = describe(seg)
    rows_n, columns_n, binary = decoder.split(seg)
    rows_n, columns_n = 1 << rows_n, 1 << columns_n
    msb = parts[MSB]
    bits = [parts[f"switch_bit{bit}"] for bit in range(binary)]
    sizes = route.sizes(design)
    band = snap(2 * sizes.half)
    top = Layout(NAME)

    # the binary row, and columns wide enough for the risers of every row
    bit_x, x = [], 0.0
    for part in bits:
        bit_x.append(x)
        x = snap(x + part.width + BIT_GAP)
    msb_via = msb.source_via()
    pitch, places = column_pitch(msb, msb_via, bits, bit_x, columns_n, rows_n)
    right = snap(columns_n * pitch)
    if x - BIT_GAP > right:
        raise MatrixError(f"the binary cells need {x - BIT_GAP:g} um, wider than the {right:g} um of the columns")

    # rows, bottom up: the binary row, then MSB rows 0 to 2^r - 1
    rows, y = [], BOTTOM
    for index in [None] + list(range(rows_n)):
        height = msb.height if index is not None else max(part.height for part in bits)
        row = Row(index, y, height, channel_nets(seg, index), band)
        rows.append(row)
        y = row.channel[1]
    binary_row, msb_rows = rows[0], rows[1:]

    # cells, with their top pins carried up to the channel's tracks
    placed = []   # (part, instance, x, row, pins: cell port -> net)
    for bit, part in enumerate(bits):
        placed.append((part, f"bit{bit}", bit_x[bit], binary_row, {"data": f"bit{bit}", "clk": "clkb", "vddd": "vddd"}))
    for row_index, column, k in grid(seg):
        pins = {**msb_pins(seg, row_index, column), "clk": f"clk{row_index}", "vddd": "vddd"}
        placed.append((msb, f"cell{k}", column * pitch, msb_rows[row_index], pins))
    for part, instance, x, row, pins in placed:
        top.place(part.name, instance, x, row.cells)
        ceiling = snap(row.cells + part.height)
        for port, net in pins.items():
            layer, box = part.pins[port]
            box = box.moved(x, row.cells)
            track = row.tracks[net]
            if layer == "m3":
                top.paint("m3", Box(box.x0, ceiling, box.x1, track + VIA3_MET3 / 2))
                _via3(top, box.cx, track)
            else:
                low = snap(row.channel[0] + 0.3)
                top.paint("m2", Box(box.x0, ceiling, box.x1, low + 0.2))
                _via2(top, box.cx, low)
                top.paint("m3", Box(box.cx - LEAD / 2, low, box.cx + LEAD / 2, track + VIA3_MET3 / 2))
                _via3(top, box.cx, track)
            reach = row.reach.get(net, (box.cx, box.cx))
            row.reach[net] = (min(reach[0], box.cx), max(reach[1], box.cx))

    # risers: the binary cells drop straight down; MSB row i takes the i-th free place from its
    # cell's src via, so that no cell's jog crosses the riser of a row above it
    crossings = [row.channel for row in rows]
    riser_x = []
    for part, instance, x, row, pins in placed:
        y_src = snap(row.cells + part.src.cy)
        if part is msb:
            row_index = row.index
            via_x = _stack(top, snap(x + msb_via), y_src)
            target = snap(x + places[row_index])
            top.paint("m4", Box(via_x - WIRE / 2, y_src - WIRE / 2, target + WIRE / 2, y_src + WIRE / 2))
            net = f"k{instance.removeprefix('cell')}"
        else:
            keep = [snap(column * pitch + place) - x for column in range(columns_n) for place in places]
            via_x = _stack(top, snap(x + part.source_via(keep)), y_src)
            target = via_x
            net = f"b{instance.removeprefix('bit')}"
        _riser(top, target, y_src, [channel for channel in crossings if channel[1] <= row.cells])
        riser_x.append((net, target))

    # bus lines left of the columns, and the power straps left of them
    dec_pins = {text: box for text, layer, box, *_ in drawn_decoder.labels}
    bus_nets = [net for net in decoder.outputs(seg)]
    bus_x = {net: snap(-BUS_GAP - slot * BUS_STEP) for slot, net in enumerate(bus_nets)}
    vddd_x = snap(min(bus_x.values()) - BUS_STEP - STRAP / 2)
    vss_x = snap(vddd_x - STRAP - STRAP_GAP)
    dec_x = snap(vss_x - STRAP / 2 - POWER_GAP - drawn_decoder.boundary.width)
    dec_y = BOTTOM
    top.place(decoder.NAME, "decode", dec_x, dec_y)

    # channel tracks
    strap_taps = {"vss": [], "vddd": []}
    for row in rows:
        end = snap(max(high for _, high in row.reach.values()) + 0.3)
        for net, y in row.tracks.items():
            if net in strap_taps:
                start = vss_x if net == "vss" else vddd_x
                strap_taps[net].append(y)
                _via4(top, start, y)
            else:
                start = bus_x[net]
                _via3(top, start, y)
            top.paint("m4", Box(start - WIRE / 2, y - WIRE / 2, end, y + WIRE / 2))

    # bands, each tied to the vss strap at its capped end, and the spine that feeds them
    spine_x = snap(right + 5.3 + SPINE_GAP)
    tees = []
    for row in rows:
        stubs = [snap(x + part.pins["vb2"][1].cx) for part, _, x, placed_row, _ in placed if placed_row is row]
        cy = _band(top, -BAND_OVERHANG, spine_x, row.band, stubs, sizes)
        tees.append(cy)
        tie = snap(-BAND_OVERHANG - sizes.gap - sizes.side / 2)
        _via3(top, tie, cy)
        top.paint("m4", Box(vss_x, cy - WIRE / 2, tie, cy + WIRE / 2))
        _via4(top, vss_x, cy)
        strap_taps["vss"].append(cy)
    _spine(top, spine_x, tees, sizes)

    # outp and outn: each row's tracks up to a met4 strap at the right
    out_straps = {"outp": snap(right + 0.6), "outn": snap(right + 3.3)}
    out_low = {}
    for row in rows:
        members = [(part, x) for part, _, x, placed_row, _ in placed if placed_row is row]
        part, x = max(members, key=lambda member: member[1])
        for net, offset in (("outp", 0.5), ("outn", 3.2)):
            track = getattr(part, net).moved(x, row.cells)
            top.paint("m2", Box(track.x1, track.y0, snap(right + offset + 0.2), track.y1))
            _stack(top, snap(right + offset), track.cy)
            out_low[net] = min(out_low.get(net, track.cy), track.cy)
    if binary > 1:
        _join_bits(top, bits, bit_x, binary_row.cells)
    if pitch > msb.width:
        for part, _, x, row, _ in placed:
            if part is msb and x + pitch < right - 1e-6:
                for track in (part.outp, part.outn):
                    top.paint("m2", Box(x + part.width, row.cells + track.y0, x + pitch, row.cells + track.y1))

    # decoder outputs out to their bus lines
    for net in bus_nets:
        pin = dec_pins[net].moved(dec_x, dec_y)
        top.paint("m2", Box(pin.x1, pin.y0, snap(bus_x[net] + 0.2), pin.y1))
        _via2(top, bus_x[net], pin.cy)
        low = min([pin.cy] + [row.tracks[net] for row in rows if net in row.tracks])
        high = max([pin.cy] + [row.tracks[net] for row in rows if net in row.tracks])
        top.paint("m3", Box(bus_x[net] - WIRE / 2, low - 0.2, bus_x[net] + WIRE / 2, high + 0.2))

    # decoder supply: out to its strap, then up or down in met3 to a place clear of the taps
    for net, x in (("vss", vss_x), ("vddd", vddd_x)):
        pin = dec_pins[net].moved(dec_x, dec_y)
        top.paint("m2", Box(pin.x1, pin.y0, snap(x + 0.2), pin.y1))
        _via2(top, x, pin.cy)
        taps = strap_taps["vss"] + strap_taps["vddd"]
        y = pin.cy
        step = 0
        while any(abs(y - tap) < 1.6 for tap in taps):
            step += 1
            y = snap(pin.cy + (step // 2 + 1) * 0.2 * (1 if step % 2 else -1))
        top.paint("m3", Box(x - VIA3_MET3 / 2, min(y, pin.cy) - 0.35, x + VIA3_MET3 / 2, max(y, pin.cy) + 0.35))
        _via3(top, x, y)
        _via4(top, x, y)
        strap_taps[net].append(y)

    # boundary and pins
    ceiling = snap(max(rows[-1].channel[1], dec_y + drawn_decoder.boundary.height) + MARGIN)
    for net, x in (("vss", vss_x), ("vddd", vddd_x)):
        top.paint("m5", Box(x - STRAP / 2, min(strap_taps[net]) - VIA4 / 2 - 0.2, x + STRAP / 2, ceiling))
    for net, x in out_straps.items():
        top.paint("m4", Box(x, out_low[net] - 0.5, x + OUT_STRAP, ceiling))
    labels = {}
    for net, x in out_straps.items():
        labels[net] = ("m4", Box(x, ceiling - WIRE, x + OUT_STRAP, ceiling))
    for net, x in riser_x:
        labels[net] = ("m4", Box(x - WIRE / 2, 0, x + WIRE / 2, WIRE))
    centre = snap(spine_x + sizes.half)
    labels["vb2"] = ("m2", Box(centre - sizes.bias / 2, 0, centre + sizes.bias / 2, sizes.bias))
    for text, layer, box, *_ in drawn_decoder.labels:
        if text.startswith("d") or text == "clk":
            labels[text] = (layer, box.moved(dec_x, dec_y))
    for net, x in (("vss", vss_x), ("vddd", vddd_x)):
        labels[net] = ("m5", Box(x - STRAP / 2, ceiling - STRAP, x + STRAP / 2, ceiling))
    for port in cell.ports:
        layer, box = labels[port.name]
        use = {"vss": "ground", "vddd": "power"}.get(port.name, "signal")
        top.paint(layer, box)
        top.port(port.name, layer, box, port.direction, use)

    top.boundary = Box(dec_x, 0, snap(spine_x + band + MARGIN), ceiling)
    top.translate(-top.boundary.x0, 0)
    return cell, top


def _join_bits(layout, bits, bit_x, y0):
    """outp and outn of neighbouring binary cells, jogged in the gap between them where their
    tracks sit at different heights."""
    for (left, lx), (right, rx) in zip(zip(bits, bit_x), list(zip(bits, bit_x))[1:]):
        gap = snap(lx + left.width)
        lp, ln = left.outp.moved(lx, y0), left.outn.moved(lx, y0)
        rp, rn = right.outp.moved(rx, y0), right.outn.moved(rx, y0)
        if abs(lp.cy - rp.cy) < 1e-6:
            layout.paint("m2", Box(gap, lp.y0, rx, lp.y1))
            layout.paint("m2", Box(gap, ln.y0, rx, ln.y1))
            continue
        rising = rp.cy > lp.cy
        near, far = snap(gap + 0.5), snap(gap + 1.3)
        jogs = {"outn": near, "outp": far} if rising else {"outp": near, "outn": far}
        for net, (low_box, high_box) in (("outp", (lp, rp)), ("outn", (ln, rn))):
            x = jogs[net]
            layout.paint("m2", Box(gap, low_box.y0, x + 0.15, low_box.y1))
            layout.paint("m2", Box(x - 0.15, min(low_box.y0, high_box.y0), x + 0.15, max(low_box.y1, high_box.y1)))
            layout.paint("m2", Box(x - 0.15, high_box.y0, rx, high_box.y1))
