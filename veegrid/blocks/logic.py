"""The logic cells of the switch matrix: inverter, nand2, nor2, the clocked latch and the
synchronized driver built on it, and the row that abuts the first four."""

from ..layout import logic
from ..layout.rules import RULE, VIA1_DRAWN
from ..layout.tcl import Box, Layout
from ..netlist import NFET, PFET, Cell, Device, Instance, Port

NAMES = ("inverter", "nand2", "nor2", "latch")
DRIVER = "driver"
RAILS = [Port("vddd", "inout"), Port("vss", "inout")]
STRAP = 0.30

PLANS = {
    "inverter": logic.Plan(n=["vss", "a", "y"], p=["vddd", "a", "y"]),
    "nand2": logic.Plan(n=["vss", "b", "mid", "a", "y"], p=["vddd", "b", "y", "a", "vddd"],
                        tracks={"y": 3.45}),
    "nor2": logic.Plan(n=["vss", "a", "y", "b", "vss"], p=["vddd", "a", "mid", "b", "y"],
                       tracks={"y": 3.0}),
    # input inverter, the pass gate into qn, the cross-coupled pair, the pass gate into q
    "latch": logic.Plan(n=["vss", "d", "dn", "clk", "qn", "q", "vss", "qn", "q", "clk", "d"],
                        p=["vddd", "d", "dn", None, "qn", "q", "vddd", "qn", "q", None, None],
                        tracks={"d": 0.96, "clk": 1.55, "qn": 2.1, "q": 2.65}),
}


# output inverters of the driver: the one on qn drives inp, the one on q drives inn
OUTPUTS = (("5", "qn", "inp"), ("6", "q", "inn"))


def _pair(name, output, gate, width, length, nfet_source="vss", pfet_source="vddd"):
    return [Device(f"MN{name}", NFET, width[0], length, d=output, g=gate, s=nfet_source, b="vss"),
            Device(f"MP{name}", PFET, width[1], length, d=output, g=gate, s=pfet_source, b="vddd")]


def _latch_devices(size, unit, length):
    keeper = (unit[0], size["keeper_w_um"])
    return (_pair("0", "dn", "d", unit, length)
            + [Device("MN1", NFET, size["pass_w_um"], length, d="q", g="clk", s="d", b="vss"),
               Device("MN2", NFET, size["pass_w_um"], length, d="qn", g="clk", s="dn", b="vss")]
            + _pair("3", "q", "qn", keeper, length)
            + _pair("4", "qn", "q", keeper, length))


def _fingers(prefix, model, total, count, length, output, gate, rail):
    """count parallel devices of total / count um each, lettered a, b, c on."""
    width = round(total / count, 3)
    return [Device(f"{prefix}{chr(ord('a') + index)}", model, width, length, d=output, g=gate, s=rail, b=rail)
            for index in range(count)]


def _output_devices(sizes, length):
    devices = []
    for name, gate, output in OUTPUTS:
        devices += _fingers(f"MN{name}", NFET, sizes["output_nfet_w_um"], sizes["output_nfet_fingers"], length,
                            output, gate, "vss")
        devices += _fingers(f"MP{name}", PFET, sizes["output_pfet_w_um"], sizes["output_pfet_fingers"], length,
                            output, gate, "vddd")
    return devices


def driver_plan(sizes):
    """The latch's plan, a gap, then each output inverter with its pfet fingers in one run and its
    nfet fingers under the first of them. The second inverter shares the last vddd contact of the
    first when the first ends on one."""
    latch = PLANS["latch"]
    n, p = list(latch.n), list(latch.p)
    tracks = dict(latch.tracks)
    pfets, nfets = sizes["output_pfet_fingers"], sizes["output_nfet_fingers"]
    for _, gate, output in OUTPUTS:
        if p[-1] == "vddd" and n[-1] in (None, "vss"):
            n[-1] = "vss"
        else:
            n += [None, None, None, "vss"]
            p += [None, None, None, "vddd"]
        for finger in range(pfets):
            contact = output if finger % 2 == 0 else "vddd"
            p += [gate, contact]
            n += [gate, contact.replace("vddd", "vss")] if finger < nfets else [None, None]
        # the output pieces meet on a track over the pfets
        tracks[output] = round(logic.PFET_TOP - sizes["output_pfet_w_um"] / pfets / 2, 3)
    return logic.Plan(n=n, p=p, tracks=tracks)


def describe(name, design):
    size = design.values["logic"]
    length = size["length_um"]
    unit = (size["nfet_w_um"], size["pfet_w_um"])
    if name == "inverter":
        ports = [Port("a", "in"), Port("y", "out")]
        devices = _pair("1", "y", "a", unit, length)
    elif name == "nand2":
        ports = [Port("a", "in"), Port("b", "in"), Port("y", "out")]
        series = 2 * unit[0]
        devices = [
            Device("MN1", NFET, series, length, d="y", g="a", s="mid", b="vss"),
            Device("MN2", NFET, series, length, d="mid", g="b", s="vss", b="vss"),
            Device("MP1", PFET, unit[1], length, d="y", g="a", s="vddd", b="vddd"),
            Device("MP2", PFET, unit[1], length, d="y", g="b", s="vddd", b="vddd"),
        ]
    elif name == "nor2":
        ports = [Port("a", "in"), Port("b", "in"), Port("y", "out")]
        series = 2 * unit[1]
        devices = [
            Device("MN1", NFET, unit[0], length, d="y", g="a", s="vss", b="vss"),
            Device("MN2", NFET, unit[0], length, d="y", g="b", s="vss", b="vss"),
            Device("MP1", PFET, series, length, d="mid", g="a", s="vddd", b="vddd"),
            Device("MP2", PFET, series, length, d="y", g="b", s="mid", b="vddd"),
        ]
    elif name == "latch":
        ports = [Port("d", "in"), Port("clk", "in"), Port("q", "out"), Port("qn", "out")]
        devices = _latch_devices(size, unit, length)
    elif name == DRIVER:
        ports = [Port("d", "in"), Port("clk", "in"), Port("inp", "out"), Port("inn", "out")]
        devices = _latch_devices(size, unit, length) + _output_devices(design.values["driver"], length)
    else:
        raise ValueError(f"no logic cell {name}")
    return Cell(name, ports + list(RAILS), devices)


def layout(name, design):
    cell = describe(name, design)
    plan = driver_plan(design.values["driver"]) if name == DRIVER else PLANS[name]
    return cell, logic.draw(cell, plan)


# the abutment row

def junctions(names):
    """An order of (cell, mirrored) in which every ordered pair of them meets once, left to right.

    Each placement is a node and each junction an edge of a complete graph with loops, which
    has an Euler circuit, so len(nodes)^2 junctions take one more placement than that.
    """
    nodes = [(name, mirrored) for name in names for mirrored in (False, True)]
    left = {node: list(nodes) for node in nodes}
    path, stack = [], [nodes[0]]
    while stack:
        node = stack[-1]
        if left[node]:
            stack.append(left[node].pop(0))
        else:
            path.append(stack.pop())
    return path[::-1]


def row_placements(names, widths):
    """(cell, mirrored, upside down, x, y) of every cell of the row: the junction order on the bottom
    row, and above it each placement once upside down, sharing vddd, and once more the right way up,
    sharing vss."""
    height = logic.ROW_HEIGHT
    placed = []
    x = 0.0
    for name, mirrored in junctions(names):
        placed.append((name, mirrored, False, x, 0.0))
        x += widths[name]
    nodes = [(name, mirrored) for name in names for mirrored in (False, True)]
    for row, order in ((1, nodes), (2, nodes[::-1])):
        x = 0.0
        for name, mirrored in order:
            placed.append((name, mirrored, row == 1, x, row * height))
            x += widths[name]
    return placed


def abut_describe(cells, placed):
    ports, instances = [], []
    for index, (name, *_) in enumerate(placed):
        pins = {}
        for port in cells[name].ports:
            net = port.name if port in RAILS else f"{port.name}_{index}"
            pins[port.name] = net
            if port not in RAILS:
                ports.append(Port(net, port.direction))
        instances.append(Instance(f"{name}_{index}", name, pins))
    return Cell("abut_logic", ports + list(RAILS), instances=instances)


def abut_layout(cells, layouts, placed):
    """The rows, each label on metal of its own, and met2 straps with via1 that join the vss rails
    and the vddd rails of the three rows."""
    top = Layout("abut_logic")
    height = logic.ROW_HEIGHT
    for index, (name, mirrored, upside_down, x, y) in enumerate(placed):
        orientation = {(False, False): "0", (True, False): "h", (False, True): "v", (True, True): "180"}
        top.place(name, f"{name}_{index}", x, y, orientation[mirrored, upside_down])
        drawn = layouts[name]
        width = drawn.boundary.width
        for text, layer, box, direction, use in drawn.labels:
            if text in ("vddd", "vss"):
                continue
            x0, x1 = (width - box.x1, width - box.x0) if mirrored else (box.x0, box.x1)
            y0, y1 = (height - box.y1, height - box.y0) if upside_down else (box.y0, box.y1)
            shape = top.paint(layer, Box(x + x0, y + y0, x + x1, y + y1))
            top.port(f"{text}_{index}", layer, shape, direction, use)

    # straps over the first cell of each row, a via on every rail they join
    rail = logic.RAIL / 2
    straps = {"vss": (0.40, [rail, 2 * height]), "vddd": (0.90, [height, 3 * height - rail])}
    for net, (cx, ys) in straps.items():
        reach = VIA1_DRAWN / 2 + RULE["m2.5"] - RULE["m2.4"]
        top.paint("m2", Box(cx - STRAP / 2, min(ys) - reach, cx + STRAP / 2, max(ys) + reach))
        for cy in ys:
            top.paint("m2c", Box.centred(cx, cy, VIA1_DRAWN, VIA1_DRAWN))
    ground = Box(0, 0, layouts[placed[0][0]].boundary.width, logic.RAIL)
    top.port("vss", "m1", top.paint("m1", ground), "inout", "ground")
    supply = Box(0, height - logic.RAIL, layouts[placed[0][0]].boundary.width, height + logic.RAIL)
    top.port("vddd", "m1", top.paint("m1", supply), "inout", "power")

    width = max(x + layouts[name].boundary.width for name, _, _, x, _ in placed)
    top.boundary = Box(0, 0, width, 3 * height)
    return top
