"""The decoder block of the switch matrix: row and column thermometer decoders, the delay-matching
logic of the binary bits and the clock tree, for any SEG from 4 to 7."""

from dataclasses import dataclass

from ..layout import logic
from ..layout.row import CELL_MARGIN, RING_CLEARANCE, RING_WIDTH, _ring
from ..layout.rules import RULE, VIA1_DRAWN, VIA2_DRAWN, snap
from ..layout.tcl import Box, Layout
from ..netlist import Cell, Instance, Port
from . import tiler
from .switch import GATE, LEAD, VIA2_LONG, _label, _lane, _stack, _via1, _via2

NAME = "decoder"
INVERTER = "inverter"
PARTS = [INVERTER, GATE]
RAILS = [Port("vddd", "inout"), Port("vss", "inout")]
SUPPLY, GROUND = "vddd", "vss"


def split(seg):
    """Row bits r, column bits c and binary bits of a segmentation."""
    tiler.check_segmentation(seg)
    rows = (seg + 1) // 2
    return rows, seg - rows, tiler.BITS - seg


def data_bits(seg):
    """Data bits of the row decoder, the column decoder and the binary cells, most significant first."""
    rows, columns, binary = split(seg)
    top = tiler.BITS - 1
    return (list(range(top, top - rows, -1)),
            list(range(top - rows, top - rows - columns, -1)),
            list(range(binary - 1, -1, -1)))


def outputs(seg):
    """Row lines, column lines, binary bits and clock lines, in port order."""
    rows, columns, binary = split(seg)
    return ([f"row{index}" for index in range((1 << rows) - 1)]
            + [f"col{index}" for index in range((1 << columns) - 1)]
            + [f"bit{index}" for index in range(binary)]
            + [f"clk{index}" for index in range(1 << rows)] + ["clkb"])


def ports(seg):
    return ([Port(f"d{bit}", "in") for bit in range(tiler.BITS - 1, -1, -1)] + [Port("clk", "in")]
            + [Port(net, "out") for net in outputs(seg)] + RAILS)


# the plan: every row of cells, left to right, with what feeds its first cell and what its last
# cell drives

@dataclass
class Gate:
    instance: str
    cell: str
    pins: dict      # port -> net, rails included
    form: str       # input, single or drive (inverters); and, or, first or pad (aoi21)
    column: int     # 0 for the input inverters, 1 to levels for the aoi21, then the finish


@dataclass
class Row:
    gates: list
    source: tuple   # ("pin", port), ("line", net), ("trunk", net) or ()
    sink: tuple     # ("pin", port), ("line", net) or ("trunk", net)


@dataclass
class Plan:
    levels: int         # aoi21 on every data path
    finish: int         # inverter stages after the last aoi21, the line drivers included
    rows: list          # bottom to top
    lines: dict         # bit line net -> (column, where it lands in the column: a1 or out)
    drivers: dict       # unit inverters in parallel: line, clock_line, clock_root


def levels(seg):
    """aoi21 on each data path: the row decoder's stages after its least significant bit."""
    return split(seg)[0] - 1


def finish(seg):
    """Inverter stages after the last aoi21, so that the input inverter, the aoi21 and these make an
    even count and every output keeps its data's polarity."""
    return 1 if levels(seg) % 2 == 0 else 2


def depth(seg):
    """Gates on every path from a data pin to its output."""
    return 1 + levels(seg) + finish(seg)


def _gate(instance, pins, form, column):
    return Gate(instance, GATE, {**pins, "vddd": SUPPLY, "vss": GROUND}, form, column)


def _inverter(instance, a, y, form, column):
    return Gate(instance, INVERTER, {"a": a, "y": y, "vddd": SUPPLY, "vss": GROUND}, form, column)


def _line_net(bit, gates):
    return f"d{bit}_{gates}"


def _bit_row(bit, pads):
    """The input inverter of a data bit and its pads, aoi21 wired as inverters."""
    gates = [_inverter(f"in_d{bit}", f"d{bit}", _line_net(bit, 1), "input", 0)]
    for pad in range(1, pads + 1):
        net, out = _line_net(bit, pad), _line_net(bit, pad + 1)
        gates.append(_gate(f"pad_d{bit}_{pad}", {"a1": net, "a2": net, "b": GROUND, "y": out}, "pad", pad))
    return gates


def _finish(line, chain, seg, drivers):
    """The inverter before the line drivers where the polarity needs one, then the drivers."""
    column = levels(seg) + 1
    gates = []
    if finish(seg) == 2:
        gates.append(_inverter(f"{line}_buffer", chain, f"{line}_b", "single", column))
        chain, column = f"{line}_b", column + 1
    gates += [_inverter(f"{line}_drive{index}", chain, line, "drive", column) for index in range(drivers)]
    return gates


def _decoder(prefix, bits, seg, drivers):
    """Bit rows and output rows of the thermometer decoder of bits, most significant first.

    Output m is high while the bits' value exceeds m. The comparison runs from the least significant
    bit, G(k+1) = b(k) and G(k) where m(k) is 1 and b(k) or G(k) where it is 0, with G(1) = b(0) or
    0. Each stage is one aoi21 and inverts, so the bit lines alternate in polarity from level to
    level, and a stage whose chain is still 0 either stays 0 and is left out or passes its bit.
    """
    width = len(bits)
    shift = levels(seg) + 1 - width
    low = bits[::-1]

    # bit k meets stage k at level shift + k, behind shift + k - 1 pads; bit 0 enters stage 1
    pads = [shift] + [shift + k - 1 for k in range(1, width)]
    rows, lines = [], {}
    for k, bit in enumerate(low):
        net = _line_net(bit, pads[k] + 1)
        lines[net] = (shift, "out") if k == 0 else (shift + k, "a1")
        rows.append(Row(_bit_row(bit, pads[k]), ("pin", f"d{bit}"), ("line", net)))

    for m in range((1 << width) - 1):
        line = f"{prefix}{m}"
        start = _line_net(low[0], pads[0] + 1)
        chain = start if m & 1 == 0 else None
        gates = []
        for k in range(1, width):
            level = shift + k
            bit_net = _line_net(low[k], pads[k] + 1)
            true = (pads[k] + 1) % 2 == 0
            one = (m >> k) & 1
            out = f"{line}_s{k}"
            if chain is None:
                if one:
                    continue
                gates.append(_gate(f"{line}_stage{k}", {"a1": bit_net, "a2": SUPPLY, "b": GROUND, "y": out},
                                   "first", level))
            elif bool(one) == true:
                gates.append(_gate(f"{line}_stage{k}", {"a1": bit_net, "a2": chain, "b": GROUND, "y": out},
                                   "and", level))
            else:
                gates.append(_gate(f"{line}_stage{k}", {"a1": bit_net, "a2": SUPPLY, "b": chain, "y": out},
                                   "or", level))
            chain = out
        gates += _finish(line, chain, seg, drivers["line"])
        source = ("line", start) if gates[0].form in ("and", "or") else ()
        rows.append(Row(gates, source, ("pin", line)))
    return rows, lines


def _binary_row(bit, seg, drivers):
    gates = _bit_row(bit, levels(seg))
    line = f"bit{bit}"
    gates += _finish(line, gates[-1].pins["y"], seg, drivers["line"])
    return Row(gates, ("pin", f"d{bit}"), ("pin", line))


def _clock_rows(seg, drivers):
    rows, _, _ = split(seg)
    root = "clk_root"
    gates = [_inverter(f"clock_root{index}", "clk", root, "drive", 0) for index in range(drivers["clock_root"])]
    found = [Row(gates, ("pin", "clk"), ("trunk", root))]
    for line in ["clkb"] + [f"clk{index}" for index in range(1 << rows)]:
        gates = [_inverter(f"{line}_drive{index}", root, line, "drive", 0) for index in range(drivers["clock_line"])]
        found.append(Row(gates, ("trunk", root), ("pin", line)))
    return found


def plan(design, seg):
    row_bits, column_bits, binary_bits = data_bits(seg)
    size = design.values[NAME]
    drivers = {"line": size["line_inverters"], "clock_line": size["clock_line_inverters"],
               "clock_root": size["clock_root_inverters"]}
    rows = [_binary_row(bit, seg, drivers) for bit in binary_bits[::-1]]
    rows += _clock_rows(seg, drivers)
    lines = {}
    for prefix, bits in (("col", column_bits), ("row", row_bits)):
        found, group = _decoder(prefix, bits, seg, drivers)
        rows += found
        lines.update(group)
    return Plan(levels(seg), finish(seg), rows, lines, drivers)


def _right_aligned(row):
    """Clock rows stand at the right, level with the data rows' line drivers."""
    return row.gates[0].form == "drive" and row.gates[0].column == 0


def describe(design, seg):
    """The cell, its instances drawn in the schematic row by row as the layout places them."""
    rows = plan(design, seg).rows
    widest = max(len(row.gates) + row.gates[0].column for row in rows)
    instances, places = [], []
    for index, row in enumerate(rows):
        first = widest - len(row.gates) if _right_aligned(row) else row.gates[0].column
        for offset, gate in enumerate(row.gates):
            instances.append(Instance(gate.instance, gate.cell, dict(gate.pins)))
            places.append((first + offset, len(rows) - 1 - index))
    return Cell(NAME, ports(seg), instances=instances, places=places)


# the layout: the plan's rows abut on shared rails, every other row upside down, inside one guard
# ring; nets run on met2 over the cells, bit lines and the clock trunk on met3 across the rows

# the lane over the aoi21's b pad, on which a chain reaches a2 from the left
HIGH_LANE = 2.95
# where an inverter's output is taken: high beside its input pad, low under it before a driver
OUTPUT_HIGH = 2.87
OUTPUT_LOW = 1.2
# the aoi21's output is taken at the right end of its y track, clear of a1's via2
OUTPUT_OFFSET = 2.045
PIN_WIDTH = 0.3
RAIL_PIN_WIDTH = 0.6
STRAP_GAP = 0.5
GROUND_GAP = 0.6
EDGE_GAP = 0.3


class _Geometry:
    """Pin places of the two cells and the x of every column."""

    def __init__(self, layouts, plan):
        self.inverter, self.gate = layouts[INVERTER], layouts[GATE]
        self.inverter_width = self.inverter.boundary.width
        self.gate_width = self.gate.boundary.width
        self.pads = {port: _label(self.gate, port) for port in ("a1", "a2", "b", "y")}
        self.input = _label(self.inverter, "a")
        self.inverter_band = max(box.y1 for layer, box in self.inverter.shapes
                                 if layer == "li" and box.y0 == 0 and box.width == self.inverter_width)
        self.output = _label(self.inverter, "y")
        track = self.pads["y"]
        if not track.x0 < OUTPUT_OFFSET - VIA1_DRAWN / 2 < track.x1:
            raise ValueError(f"{NAME}: the aoi21's y track no longer reaches {OUTPUT_OFFSET} um")
        self.plan = plan
        self.columns = [0.0] + [snap(self.inverter_width + level * self.gate_width)
                                for level in range(plan.levels)]
        end = self.columns[-1] + self.gate_width
        for _ in range(plan.finish - 1):
            self.columns.append(end)
            end = snap(end + self.inverter_width)
        self.columns.append(end)
        self.data_width = snap(end + plan.drivers["line"] * self.inverter_width)
        self.width = max(self.data_width, *(snap(count * self.inverter_width)
                                           for count in (plan.drivers["clock_root"], plan.drivers["clock_line"])))

    def width_of(self, gate):
        return self.gate_width if gate.cell == GATE else self.inverter_width

    def line_x(self, net):
        column, where = self.plan.lines[net]
        if where == "a1":
            return snap(self.columns[column] + self.pads["a1"].cx)
        if column == 0:
            return snap(self.output.cx)
        return snap(self.columns[column] + OUTPUT_OFFSET)


class _Drawing:
    """The block's layout as its rows are drawn: each row's cells and wiring are given in the cells'
    own y, and the via2 on met3 lines and the pins are gathered for the whole block."""

    def __init__(self, geometry, trunk):
        self.top = Layout(NAME)
        self.geometry, self.trunk = geometry, trunk
        self.landings, self.pins = [], {}
        self.start(0)

    def start(self, index):
        self.y0 = snap(index * logic.ROW_HEIGHT)
        self.flipped = index % 2 == 1

    def y(self, value):
        return snap(self.y0 + (logic.ROW_HEIGHT - value if self.flipped else value))

    def place(self, gate, x):
        self.top.place(gate.cell, gate.instance, x, self.y0, "v" if self.flipped else "0")

    def via1(self, x, y):
        _via1(self.top, x, self.y(y))

    def stack(self, x, y):
        _stack(self.top, x, self.y(y), li=True, up=False)

    def lane(self, points):
        _lane(self.top, [(x, self.y(y)) for x, y in points])

    def bar(self, x0, x1, y, height):
        self.top.paint("m2", Box(x0, self.y(y) - height / 2, x1, self.y(y) + height / 2))

    def land(self, net, x, y):
        """A via2 from met2 up to the met3 line or trunk of net."""
        _via2(self.top, x, self.y(y))
        self.landings.append((net, x, self.y(y)))

    def pin(self, net, side, x, y):
        self.pins[net] = (side, self.y(y), x)

    def tie(self, x, y, net):
        level = logic.RAIL / 2 if net == GROUND else logic.ROW_HEIGHT - logic.RAIL / 2
        self.via1(x, y)
        self.via1(x, level)
        self.lane([(x, y), (x, level)])


def _draw_gate(drawing, gate, x):
    """Wires an aoi21's inputs as its form asks; returns the path that a chain from the left takes
    into it, or None, and its output point."""
    pads = drawing.geometry.pads
    a1, a2, b = (snap(x + pads[port].cx) for port in ("a1", "a2", "b"))
    a1y, a2y, by = (pads[port].cy for port in ("a1", "a2", "b"))
    if gate.form in ("and", "or", "first"):
        drawing.via1(a1, a1y)
        drawing.land(gate.pins["a1"], a1, a1y)
    if gate.form in ("and", "first", "pad"):
        drawing.tie(b, by, GROUND)
    if gate.form in ("or", "first"):
        drawing.tie(a2, a2y, SUPPLY)
    if gate.form == "pad":
        drawing.via1(a1, a1y)
        drawing.lane([(a2, a2y), (a1, a1y)])
    target = None
    if gate.form in ("and", "pad"):
        drawing.via1(a2, a2y)
        target = [(a2, HIGH_LANE), (a2, a2y)]
    elif gate.form == "or":
        drawing.via1(b, by)
        target = [(b, by)]
    end = (snap(x + OUTPUT_OFFSET), pads["y"].cy)
    drawing.via1(*end)
    return target, end


def _draw_row(drawing, row, places):
    """Places and wires the cells of row, from its source to its sink."""
    geometry = drawing.geometry
    a, out = geometry.input, geometry.output
    previous = None      # output point of the cell before, and whether it leaves an inverter low
    drives = []
    for gate, x in zip(row.gates, places):
        drawing.place(gate, x)
        low = False
        if gate.cell == GATE:
            target, end = _draw_gate(drawing, gate, x)
        else:
            ax = snap(x + a.cx)
            drawing.stack(ax, a.cy)
            target = [(ax, a.cy)]
            low = gate.form == "single"
            end = (snap(x + out.cx), OUTPUT_LOW if low else OUTPUT_HIGH)
            drawing.stack(*end)
            if gate.form == "drive":
                drives.append((ax, end[0]))

        # the chain from the cell before, or the row's source into the first cell; a low output
        # runs under the next inverter's input pad, any other goes up or down to its target first
        if previous is None:
            _source(drawing, row, target)
        elif target is not None and len(drives) < 2:
            (px, py), under = previous
            turn = (target[0][0], py) if under else (px, target[0][1])
            drawing.lane([(px, py), turn] + target)
        previous = (end, low)

    # line drivers in parallel
    if drives:
        drawing.lane([(drives[0][0], a.cy), (drives[-1][0], a.cy)])
        drawing.lane([(drives[0][1], OUTPUT_HIGH), (drives[-1][1], OUTPUT_HIGH)])
    _sink(drawing, row, previous[0], drives)


def _source(drawing, row, target):
    if not row.source or target is None:
        return
    kind, net = row.source
    x, y = target[0]
    if kind == "pin":
        drawing.pin(net, "left", x, y)
    elif kind == "trunk":
        drawing.land(net, x, y)
    else:
        x = drawing.geometry.line_x(net)
        y = y if len(target) == 1 else HIGH_LANE
        drawing.land(net, x, y)
        drawing.lane([(x, y)] + target)


def _sink(drawing, row, end, drives):
    kind, net = row.sink
    x, y = end
    if kind == "line":
        line = drawing.geometry.line_x(net)
        if line != x:
            drawing.lane([(x, y), (line, y)])
        drawing.land(net, line, y)
    elif kind == "trunk":
        # the bar is as tall as via2's met2, so that the via2 between two via1 leaves no notch
        low, high = min(drawing.trunk, drives[0][1]), drives[-1][1]
        drawing.bar(low - VIA2_DRAWN / 2, high + VIA2_DRAWN / 2, y, VIA2_LONG)
        drawing.land(net, drawing.trunk, y)
    else:
        drawing.pin(net, "right", x, y)


def _places(geometry, row):
    gates = row.gates
    if _right_aligned(row):
        x = snap(geometry.width - len(gates) * geometry.inverter_width)
        found = []
        for _ in gates:
            found.append(x)
            x = snap(x + geometry.inverter_width)
        return found
    found, x = [], geometry.columns[gates[0].column]
    for gate in gates:
        found.append(x)
        x = snap(x + geometry.width_of(gate))
    return found


def _band(y, reach, boundary, count):
    """From y - reach to y + reach, cut at the block's lower and upper edges."""
    return (y - reach if boundary > 0 else y), (y + reach if boundary < count else y)


def layout(design, seg, layouts):
    """The decoder's top cell, placing the inverter and aoi21 cells of layouts."""
    found = plan(design, seg)
    geometry = _Geometry(layouts, found)
    height = logic.ROW_HEIGHT
    count = len(found.rows)

    # the ring, the supply strap and the ground via at the right, and the cell's outer edge
    strap_x = snap(geometry.width + STRAP_GAP)
    ground_x = snap(strap_x + GROUND_GAP)
    inner = Box(-RING_CLEARANCE, -RING_CLEARANCE, snap(ground_x + EDGE_GAP + RING_CLEARANCE),
                snap(count * height) + RING_CLEARANCE)
    outer = inner.grow(RING_WIDTH + CELL_MARGIN)
    clock_width = found.drivers["clock_line"] * geometry.inverter_width
    drawing = _Drawing(geometry, snap(geometry.width - clock_width + geometry.input.cx))
    top = drawing.top
    for index, row in enumerate(found.rows):
        drawing.start(index)
        _draw_row(drawing, row, _places(geometry, row))

    # bit lines and the clock trunk in met3, each from its lowest via2 to its highest
    spans = {}
    for net, x, y in drawing.landings:
        low, high = spans.get((net, x), (y, y))
        spans[net, x] = (min(low, y), max(high, y))
    lines = {}
    for (net, x), (low, high) in spans.items():
        if net in lines:
            raise ValueError(f"{NAME}: {net} lands at x {lines[net]} and at x {x}")
        lines[net] = x
        top.paint("m3", Box(x - LEAD / 2, low - LEAD / 2, x + LEAD / 2, high + LEAD / 2))

    # rails across the block: vss into the ring at both ends, vddd to the strap at the right. The
    # vss li band and the n-well run the whole width too, since rows of unequal length meet their
    # neighbours corner to corner.
    _ring(top, inner)
    supplies = []
    band = snap(geometry.inverter_band)
    well = snap(height - logic.WELL_BOTTOM)
    for boundary in range(count + 1):
        y = snap(boundary * height)
        low, high = _band(y, logic.RAIL, boundary, count)
        if boundary % 2 == 0:
            top.paint("m1", Box(inner.x0 - 0.1, low, inner.x1 + 0.1, high))
            bottom, upper = _band(y, band, boundary, count)
            top.paint("li", Box(0, bottom, geometry.width, upper))
        else:
            top.paint("m1", Box(0, low, strap_x + 0.2, high))
            bottom, upper = _band(y, well, boundary, count)
            top.paint("nwell", Box(0, bottom, geometry.width, upper))
            _via1(top, strap_x, y)
            _via2(top, strap_x, y)
            supplies.append(y)
    top.paint("m3", Box(strap_x - LEAD / 2, supplies[0] - LEAD / 2, strap_x + LEAD / 2, supplies[-1] + LEAD / 2))
    ground_y = logic.RAIL / 2
    _via1(top, ground_x, ground_y)

    # pins: data and clk at the left edge, outputs and rails at the right, each on metal of its own
    shapes = {}
    for net, (side, y, x) in drawing.pins.items():
        if side == "left":
            shapes[net] = Box(outer.x0, y - PIN_WIDTH / 2, x, y + PIN_WIDTH / 2)
        else:
            shapes[net] = Box(x - VIA1_DRAWN / 2, y - PIN_WIDTH / 2, outer.x1, y + PIN_WIDTH / 2)
    half = RAIL_PIN_WIDTH / 2
    shapes[SUPPLY] = Box(strap_x - VIA2_DRAWN / 2, supplies[0] - half, outer.x1, supplies[0] + half)
    shapes[GROUND] = Box(ground_x - VIA1_DRAWN / 2, ground_y - half, outer.x1, ground_y + half)
    for port in ports(seg):
        shape = top.paint("m2", shapes[port.name])
        width = shape.height
        if shape.x0 == outer.x0:
            label = Box(shape.x0, shape.y0, shape.x0 + width, shape.y1)
        else:
            label = Box(shape.x1 - width, shape.y0, shape.x1, shape.y1)
        use = {SUPPLY: "power", GROUND: "ground"}.get(port.name, "signal")
        top.port(port.name, "m2", label, port.direction, use)

    top.boundary = outer
    top.translate(-outer.x0, -outer.y0)
    return top
