"""xschem schematics and symbols for veegrid cells, and their LVS netlists."""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

VERSION = "v {xschem version=3.4.5 file_version=1.2}"
BANNER = "written by veegrid.schematic.xschem from the cell description; do not edit"
KIT_PREFIX = "sky130_fd_pr__"
PORT_SYMBOLS = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}

COLUMNS = 4
DEVICE_PITCH = 200
INSTANCE_PITCH = 400
PORT_PITCH = 40
PORT_COLUMN = -400
PIN_PITCH = 20
NETLIST_TIMEOUT = 300

_PIN = re.compile(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{([^}]*)\}", re.MULTILINE)
_NAME = re.compile(r"[^\s{}\"\\,:;]+")
_ERROR = re.compile(r"error|not found|unable to", re.IGNORECASE)
_PATH = re.compile(r"\S*/\S*")


def kit_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    return Path(root) / "sky130A" / "libs.tech" / "xschem"


def read_pins(path):
    """Pin centres of an xschem symbol, keyed by pin name, in netlist order."""
    pins = {}
    for match in _PIN.finditer(Path(path).read_text()):
        x1, y1, x2, y2 = (float(value) for value in match.group(1, 2, 3, 4))
        name = re.search(r"(?:^|\s)name=(\S+)", match.group(5))
        if name:
            pins[name.group(1)] = ((x1 + x2) / 2, (y1 + y2) / 2)
    return pins


def _num(value):
    value = float(value) + 0.0
    return str(int(value)) if value.is_integer() else repr(value)


def _check_name(kind, name):
    # braces, quotes and commas break the file format, and a colon turns a label into a bus
    if not _NAME.fullmatch(name):
        raise ValueError(f"{kind} name {name!r} cannot be used in an xschem file")


def _device_symbol(model):
    if not model.startswith(KIT_PREFIX):
        raise ValueError(f"model {model} is not a {KIT_PREFIX} device")
    short = model[len(KIT_PREFIX):]
    # the three-terminal symbol shows the body as text, which keeps the stacks free of body wires
    reference = f"sky130_fd_pr/{short.replace('fet_', 'fet3_', 1)}.sym"
    path = kit_folder() / reference
    if not path.is_file():
        raise ValueError(f"no kit symbol for {model} ({path})")
    pins = read_pins(path)
    wanted = PFET_PINS if short.startswith("pfet") else DEVICE_PINS
    if pins != wanted:
        raise ValueError(f"kit symbol {reference} has pins {pins}, the stacks are drawn for {wanted}")
    return reference, short, pins


# kit devices of fixed size that share one symbol, which takes the size in its model attribute
SHARED_SYMBOLS = {"pnp_05v5_W3p40L3p40": "pnp_05v5", "pnp_05v5_W0p68L0p68": "pnp_05v5"}


def _passive_symbol(passive):
    if not passive.model.startswith(KIT_PREFIX):
        raise ValueError(f"model {passive.model} is not a {KIT_PREFIX} device")
    short = passive.model[len(KIT_PREFIX):]
    reference = f"sky130_fd_pr/{SHARED_SYMBOLS.get(short, short)}.sym"
    path = kit_folder() / reference
    if not path.is_file():
        raise ValueError(f"no kit symbol for {passive.model} ({path})")
    pins = read_pins(path)
    if [pin for pin, _ in passive.pins] != list(pins):
        raise ValueError(f"{passive.name}: pins {[pin for pin, _ in passive.pins]} are not those of "
                         f"{reference} in its order {list(pins)}")
    return reference, short, pins


GROUND = "vss"
SUPPLY_PREFIX = "vdd"
DEVICE_PINS = {"D": (20.0, -30.0), "G": (-20.0, 0.0), "S": (20.0, 30.0)}
PFET_PINS = {"D": (20.0, 30.0), "G": (-20.0, 0.0), "S": (20.0, -30.0)}
PULL_UP = "pfet"

# kit resistor symbols that chain top to bottom, and the chain's pitch and switch column
CHAIN_PINS = {"M": (0.0, 30.0), "P": (0.0, -30.0), "B": (-20.0, 0.0)}
CHAIN_PITCH = 80
BYPASS_OFFSET = 160

LEVEL_PITCH = 140
COLUMN_PITCH = 240
GROUP_GAP = 160
TRUNK_STEP = 10
GATE_JOG = 20


def _side(port):
    """Where a port sits on the symbol: left, right, top or bottom."""
    if port.name == GROUND:
        return "bottom"
    if port.name.startswith(SUPPLY_PREFIX):
        return "top"
    return "left" if port.direction == "in" else "right"


def write_symbol(cell, folder):
    _check_name("cell", cell.name)
    sides = {"left": [], "right": [], "top": [], "bottom": []}
    for port in cell.ports:
        _check_name("port", port.name)
        sides[_side(port)].append(port)
    rows = max(len(sides["left"]), len(sides["right"]), 1)
    columns = max(len(sides["top"]), len(sides["bottom"]), 1)
    half_height = PIN_PITCH * (rows + 1) // 2 + 10
    half_width = max(60, 20 * (columns + 1))

    # pin places and the end of each pin stub on the body
    places = {}
    for side, ports in sides.items():
        for index, port in enumerate(ports):
            if side in ("left", "right"):
                sign = -1 if side == "left" else 1
                y = -PIN_PITCH * (len(ports) - 1) / 2 + PIN_PITCH * index
                places[port.name] = ((sign * (half_width + 20), y), (sign * half_width, y))
            else:
                sign = -1 if side == "top" else 1
                x = -40 * (len(ports) - 1) / 2 + 40 * index
                places[port.name] = ((x, sign * (half_height + 20)), (x, sign * half_height))

    lines = [
        VERSION,
        "G {}",
        "K {type=subcircuit",
        'format="@name @pinlist @symname"',
        'template="name=x1"',
        "}",
        "V {}",
        "S {}",
        "E {}",
    ]

    # body and pin stubs
    w, h = half_width, half_height
    lines += [f"L 4 {-w} {-h} {w} {-h} {{}}", f"L 4 {w} {-h} {w} {h} {{}}",
              f"L 4 {w} {h} {-w} {h} {{}}", f"L 4 {-w} {h} {-w} {-h} {{}}"]
    for port in cell.ports:
        (x, y), (bx, by) = places[port.name]
        lines.append(f"L 4 {_num(x)} {_num(y)} {_num(bx)} {_num(by)} {{}}")

    # pins, in port order so @pinlist follows cell.ports
    for port in cell.ports:
        (x, y), _ = places[port.name]
        lines.append(f"B 5 {_num(x - 2.5)} {_num(y - 2.5)} {_num(x + 2.5)} {_num(y + 2.5)} "
                     f"{{name={port.name} dir={port.direction}}}")

    # pin names inside the body
    for port in cell.ports:
        side = _side(port)
        _, (bx, by) = places[port.name]
        if side == "left":
            lines.append(f"T {{{port.name}}} {_num(bx + 5)} {_num(by - 6)} 0 0 0.2 0.2 {{}}")
        elif side == "right":
            lines.append(f"T {{{port.name}}} {_num(bx - 5)} {_num(by - 6)} 0 1 0.2 0.2 {{}}")
        else:
            offset = 4 if side == "top" else -16
            lines.append(f"T {{{port.name}}} {_num(bx)} {_num(by + offset)} 0 0 0.2 0.2 {{hcenter=true}}")
    lines.append(f"T {{@symname}} {-w} {-h - 25} 0 0 0.25 0.25 {{}}")
    lines.append(f"T {{@name}} {-w} {h + 25} 0 0 0.25 0.25 {{}}")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell.name}.sym"
    path.write_text("\n".join(lines) + "\n")
    return path


class _Sheet:
    """Lines of a schematic, with a guard against wires of two nets that touch."""

    def __init__(self):
        self.lines = []
        self.wires = []
        self.pins = []
        self.labels = 0

    def wire(self, start, end, net):
        if start == end:
            return
        (x1, y1), (x2, y2) = start, end
        for other, (a, b) in self.wires:
            if other != net and _touches(start, end, a, b):
                raise ValueError(f"wire of {net} would touch a wire of {other} at {a} {b}")
        for other, point in self.pins:
            if other != net and _on_segment(point, start, end):
                raise ValueError(f"wire of {net} would touch a pin of {other} at {point}")
        self.wires.append((net, (start, end)))
        self.lines.append(f"N {_num(x1)} {_num(y1)} {_num(x2)} {_num(y2)} {{lab={net}}}")

    def label(self, point, net, text_right, symbol="lab_pin.sym", rotation=0):
        self.labels += 1
        flip = 1 if text_right else 0
        self.lines.append(f"C {{{symbol}}} {_num(point[0])} {_num(point[1])} {rotation} {flip} "
                          f"{{name=l{self.labels} lab={net}}}")


def _on_segment(point, a, b):
    (x, y), (x1, y1), (x2, y2) = point, a, b
    if x1 == x2:
        return x == x1 and min(y1, y2) <= y <= max(y1, y2)
    return y == y1 and min(x1, x2) <= x <= max(x1, x2)


def _touches(start, end, a, b):
    """True when either end of one segment lies on the other, or the two overlap."""
    return _on_segment(start, a, b) or _on_segment(end, a, b) or _on_segment(a, start, end) or _on_segment(b, start, end)


def _stacks(devices):
    """Devices grouped by the channel nets they share, ground aside; all-ground devices go last."""
    parent = list(range(len(devices)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    by_net = {}
    for index, device in enumerate(devices):
        for net in (device.d, device.s):
            if net != GROUND:
                by_net.setdefault(net, []).append(index)
    for members in by_net.values():
        for index in members[1:]:
            parent[root(index)] = root(members[0])

    groups = {}
    grounded = []
    for index, device in enumerate(devices):
        if device.d == GROUND and device.s == GROUND:
            grounded.append(index)
        else:
            groups.setdefault(root(index), []).append(index)
    stacks = list(groups.values())
    if grounded:
        stacks.append(grounded)
    return stacks


def _pull_up(device):
    return device.model.startswith(KIT_PREFIX + PULL_UP)


def _rail(device):
    """The rail at the end of a device's network, which is the net its body is tied to."""
    return device.b


def _cmos_stacks(devices):
    """Logic gates, each its pull-up network over its pull-down network, and the pass devices apart.

    An output is a net on the channels of both kinds. A device belongs to a gate when a chain of
    its own kind leads from it to its rail without passing an output; the rest pass signals
    between outputs and stand alone.
    """
    kinds = {}
    for device in devices:
        for net in (device.d, device.s):
            kinds.setdefault(net, set()).add(_pull_up(device))
    outputs = {net for net, found in kinds.items() if len(found) == 2}

    reached = {}
    changed = True
    while changed:
        changed = False
        for index, device in enumerate(devices):
            if index in reached:
                continue
            rail = _rail(device)
            for near in (device.s, device.d):
                inner = near not in outputs and any(
                    _pull_up(devices[other]) == _pull_up(device) and near in (devices[other].d, devices[other].s)
                    for other in reached)
                if near == rail or inner:
                    reached[index] = rail
                    changed = True
                    break

    parent = list(range(len(devices)))

    def root(index):
        while parent[index] != index:
            index = parent[index]
        return index

    for first in reached:
        for second in reached:
            shared = {devices[first].d, devices[first].s} & {devices[second].d, devices[second].s}
            if first < second and shared - {reached[first], reached[second]}:
                parent[root(second)] = root(first)
    gates = {}
    for index in sorted(reached):
        gates.setdefault(root(index), []).append(index)
    alone = [[index] for index in range(len(devices)) if index not in reached]
    return [(members, True) for members in gates.values()] + [(members, False) for members in alone]


def _levels(devices, members, rail=GROUND):
    """Level of each device in its stack: 0 on its rail, one further than the device that feeds its source."""
    levels = {}

    def level(index, seen=()):
        if index not in levels:
            device = devices[index]
            below = [other for other in members
                     if other != index and other not in seen and devices[other].d == device.s]
            if device.s == rail or not below:
                levels[index] = 0
            else:
                levels[index] = 1 + max(level(other, seen + (index,)) for other in below)
        return levels[index]

    for index in members:
        level(index)
    return levels


def _device_line(device, symbols, x, y):
    reference, short, _ = symbols[device.model]
    line = f"C {{{reference}}} {x} {y} 0 0 {{name={device.name} W={_num(device.w)} L={_num(device.l)} "
    return line + f"nf={device.nf} mult=1 body={device.b} model={short} spiceprefix=X}}"


def _columns(devices, members, levels):
    """Column of each device: devices fed by one device sit centred on it, so a pair reads as a pair."""
    columns = {}
    for level in sorted(set(levels.values())):
        row = [index for index in members if levels[index] == level]
        fed = {}
        for index in row:
            feeders = [other for other in members if levels[other] == level - 1
                       and devices[other].d == devices[index].s]
            fed.setdefault(columns[feeders[0]] if feeders else None, []).append(index)
        used = []
        for centre, group in sorted(fed.items(), key=lambda item: (item[0] is None, item[0] or 0)):
            start = centre - (len(group) - 1) / 2 if centre is not None else 0
            while any(abs(start + offset - other) < 1 for offset in range(len(group)) for other in used):
                start += 0.5
            for offset, index in enumerate(group):
                columns[index] = start + offset
                used.append(start + offset)
    shift = -min(columns.values())
    return {index: column + shift for index, column in columns.items()}


def _places(devices, members, x0):
    """Places of an nfet stack: level 0 at the bottom, each level one pitch up."""
    levels = _levels(devices, members)
    columns = _columns(devices, members, levels)
    return {index: (x0 + COLUMN_PITCH * columns[index], -LEVEL_PITCH * levels[index]) for index in members}


def _cmos_places(devices, members, x0):
    """Places of a logic gate: the pull-down network as an nfet stack, and the pull-up network
    above it, mirrored, with its rail at the top."""
    down = [index for index in members if not _pull_up(devices[index])]
    up = [index for index in members if _pull_up(devices[index])]
    places = _places(devices, down, x0) if down else {}
    if up:
        rail = _rail(devices[up[0]])
        levels = _levels(devices, up, rail)
        columns = _columns(devices, up, levels)
        above = max((-y // LEVEL_PITCH for _, y in places.values()), default=-1) + 1
        top = above + max(levels.values())
        places.update({index: (x0 + COLUMN_PITCH * columns[index], -LEVEL_PITCH * (top - levels[index]))
                       for index in up})
    return places


class _Undo:
    """Restores the sheet when a drawing step inside it is refused."""

    def __init__(self, sheet):
        self.sheet = sheet
        self.sizes = (len(sheet.lines), len(sheet.wires), len(sheet.pins), sheet.labels)

    def __enter__(self):
        return self

    def __exit__(self, kind, error, trace):
        if kind is ValueError:
            lines, wires, pins, labels = self.sizes
            del self.sheet.lines[lines:], self.sheet.wires[wires:], self.sheet.pins[pins:]
            self.sheet.labels = labels
            return True
        return False


def _join_gates(sheet, net, gates, named):
    """Wires the gates of one net to a trunk on their left; False when every trunk would touch
    another net, and the sheet is left as it was."""
    left = min(x for x, _ in gates)
    low, high = min(y for _, y in gates), max(y for _, y in gates)
    middle = low + (high - low) // (2 * TRUNK_STEP) * TRUNK_STEP
    # two jogs out, so that a label on a gate beside the trunk stays clear of it
    for step in range(4):
        trunk = left - 2 * GATE_JOG - step * TRUNK_STEP
        with _Undo(sheet):
            for x, y in gates:
                sheet.wire((x, y), (trunk, y), net)
            sheet.wire((trunk, low), (trunk, middle), net)
            sheet.wire((trunk, middle), (trunk, high), net)
            sheet.wire((trunk, middle), (trunk - GATE_JOG, middle), net)
            if named:
                sheet.label((trunk - GATE_JOG, middle), net, False)
            else:
                sheet.label((trunk - GATE_JOG, middle), net, False, "lab_wire.sym")
            return True
    return False


def _draw_stack(sheet, devices, members, x0, outside, symbols, cmos=False):
    """Draws one stack from x0 and returns its right edge."""
    places = _cmos_places(devices, members, x0) if cmos else _places(devices, members, x0)
    for index in members:
        sheet.lines.append(_device_line(devices[index], symbols, *places[index]))

    # pins of each net: (kind, point), T and B for the upper and lower channel pin
    nets = {}
    for index in members:
        device = devices[index]
        x, y = places[index]
        pins = symbols[device.model][2]
        sheet.pins += [(net, (x + pins[pin][0], y + pins[pin][1]))
                       for pin, net in (("D", device.d), ("G", device.g), ("S", device.s))]
    for index in members:
        device = devices[index]
        x, y = places[index]
        pins = symbols[device.model][2]
        ends = sorted((pins[pin][1], pins[pin][0], net) for pin, net in (("D", device.d), ("S", device.s)))
        (top_y, top_x, upper), (bottom_y, bottom_x, lower) = ends
        top, bottom = (x + top_x, y + top_y), (x + bottom_x, y + bottom_y)
        if device.d == device.s:
            sheet.wire(top, bottom, device.d)
            nets.setdefault(lower, []).append(("B", bottom))
        else:
            nets.setdefault(upper, []).append(("T", top))
            nets.setdefault(lower, []).append(("B", bottom))
        nets.setdefault(device.g, []).append(("G", (x + pins["G"][0], y + pins["G"][1])))

    trunks = []
    for net, pins in nets.items():
        channel = [pin for pin in pins if pin[0] != "G"]
        gates = [point for kind, point in pins if kind == "G"]
        named = net in outside

        # gates alone: one trunk in a logic gate where it fits, else a label on each
        if not channel:
            if not (cmos and len(gates) > 1 and _join_gates(sheet, net, gates, named)):
                for point in gates:
                    sheet.label(point, net, False)
            continue

        uppers = [point for kind, point in channel if kind == "T"]
        lowers = [point for kind, point in channel if kind == "B"]
        if uppers and lowers:
            y = (min(p[1] for p in uppers) + max(p[1] for p in lowers)) / 2
            step = -TRUNK_STEP
        elif uppers:
            y = min(p[1] for p in uppers) - 20
            step = -TRUNK_STEP
        else:
            y = max(p[1] for p in lowers) + 20
            step = TRUNK_STEP
        ends = [point[0] for _, point in channel] + [point[0] - GATE_JOG for point in gates]
        low, high = min(ends), max(ends)
        while any(other_y == y and other_low <= high and low <= other_high for other_y, other_low, other_high in trunks):
            y += step
        trunks.append((y, low, high))

        for _, (x, py) in channel:
            sheet.wire((x, py), (x, y), net)
        for x, py in gates:
            sheet.wire((x, py), (x - GATE_JOG, py), net)
            sheet.wire((x - GATE_JOG, py), (x - GATE_JOG, y), net)
        sheet.wire((low, y), (high, y), net)

        # ports and nets that leave the stack get a pin label, inner nets a wire label
        if named:
            sheet.wire((high, y), (high + 20, y), net)
            sheet.label((high + 20, y), net, True)
        else:
            sheet.label((high, y), net, True, "lab_wire.sym")

    return max(x for x, _ in places.values()) + 120


def _chains(passives, symbols, devices):
    """Kit resistors joined end to end, each chain from its top (P) to its bottom (M), and the
    devices whose drain and source both lie on one chain, as bypasses {name: (chain, device)}.

    A resistor is chained when its symbol has the pins of CHAIN_PINS and its ends differ. Two
    resistors are joined where one's M net is the other's P net and no third resistor end
    shares that net.
    """
    ends = {}
    for passive in passives:
        pins = dict(passive.pins)
        if symbols[passive.name][2] == CHAIN_PINS and pins["P"] != pins["M"]:
            ends[passive.name] = (pins["P"], pins["M"])
    uppers, lowers = {}, {}
    for name, (upper, lower) in ends.items():
        uppers.setdefault(upper, []).append(name)
        lowers.setdefault(lower, []).append(name)

    def following(name):
        lower = ends[name][1]
        if len(uppers.get(lower, [])) == 1 and len(lowers[lower]) == 1:
            return uppers[lower][0]
        return None

    by_name = {passive.name: passive for passive in passives}
    joined = {following(name) for name in ends} - {None}
    chains = []
    for name in ends:
        if name in joined:
            continue
        chain = [by_name[name]]
        while (name := following(name)) is not None and len(chain) <= len(ends):
            chain.append(by_name[name])
        chains.append(chain)

    bypasses = {}
    for chain in chains:
        nets = [ends[chain[0].name][0]] + [ends[passive.name][1] for passive in chain]
        for device in devices:
            if device.d in nets and device.s in nets and device.d != device.s and device.name not in bypasses:
                bypasses[device.name] = (chain, device)
    return chains, bypasses


def _draw_chain(sheet, chain, symbols, switches, device_symbols, x0, outside):
    """Draws a chain of resistors top to bottom at x0 + 40, bodies on a bus to their left, and its
    bypass switches in a column to its right, each wired from the joint above its segment to
    the one below. Returns the right edge and the lowest point."""
    x = x0 + 40
    places = [index * CHAIN_PITCH for index in range(len(chain))]
    for passive, y in zip(chain, places):
        reference, short, _ = symbols[passive.name]
        values = "".join(f" {name}={_num(value)}" for name, value in passive.params)
        sheet.lines.append(f"C {{{reference}}} {x} {y} 0 0 {{name={passive.name}{values} model={short} spiceprefix=X}}")
        for pin, net in passive.pins:
            px, py = CHAIN_PINS[pin]
            sheet.pins.append((net, (x + px, y + py)))

    # joints: one point on the wire between two resistors, and one beyond each end
    joints = {}
    first = dict(chain[0].pins)["P"]
    joints[first] = places[0] - CHAIN_PITCH / 2
    sheet.wire((x, places[0] - 30), (x, joints[first]), first)
    for index, (passive, y) in enumerate(zip(chain, places)):
        net = dict(passive.pins)["M"]
        joints[net] = y + CHAIN_PITCH / 2
        sheet.wire((x, y + 30), (x, joints[net]), net)
        if index + 1 < len(chain):
            sheet.wire((x, joints[net]), (x, places[index + 1] - 30), net)
    # ends and nets that leave the chain get a pin label, inner nets a wire label
    last = dict(chain[-1].pins)["M"]
    for net, joint in joints.items():
        if net in (first, last) or net in outside:
            sheet.label((x, joint), net, True)
        else:
            sheet.label((x, joint), net, True, "lab_wire.sym")

    # bodies on one bus where they share a net, else a label each
    bodies = [dict(passive.pins)["B"] for passive in chain]
    bus = x + CHAIN_PINS["B"][0] - 20
    for body, y in zip(bodies, places):
        if len(set(bodies)) == 1:
            sheet.wire((x + CHAIN_PINS["B"][0], y), (bus, y), body)
        else:
            sheet.label((x + CHAIN_PINS["B"][0], y), body, False)
    if len(set(bodies)) == 1:
        sheet.wire((bus, places[0] - CHAIN_PITCH / 2), (bus, places[-1]), bodies[0])
        sheet.label((bus, places[0] - CHAIN_PITCH / 2), bodies[0], False)

    # bypass switches beside their segments
    column = x + BYPASS_OFFSET
    drain_x = column + DEVICE_PINS["D"][0]
    wired = set()
    for device in switches:
        top, low = joints[device.d], joints[device.s]
        y = (top + low) / 2
        sheet.lines.append(_device_line(device, device_symbols, _num(column), _num(y)))
        sheet.pins += [(device.d, (drain_x, y - 30)), (device.g, (column - 20, y)), (device.s, (drain_x, y + 30))]
        for net, joint in ((device.d, top), (device.s, low)):
            if net not in wired:
                sheet.wire((x, joint), (drain_x, joint), net)
                wired.add(net)
        sheet.wire((drain_x, top), (drain_x, y - 30), device.d)
        sheet.wire((drain_x, y + 30), (drain_x, low), device.s)
        sheet.label((column - 20, y), device.g, False)
    right = drain_x + 120 if switches else x + 120
    return int(right) + GROUP_GAP, places[-1] + CHAIN_PITCH


def _draw_grid(sheet, devices, columns, symbols):
    """Devices in rows of columns, each pin labelled with its net; returns the right edge."""
    for index, device in enumerate(devices):
        reference, short, pins = symbols[device.model]
        x, y = COLUMN_PITCH * (index % columns), LEVEL_PITCH * (index // columns)
        sheet.lines.append(f"C {{{reference}}} {x} {y} 0 0 {{name={device.name} W={_num(device.w)} "
                           f"L={_num(device.l)} nf={device.nf} mult=1 body={device.b} model={short} spiceprefix=X}}")
        for pin, net in (("D", device.d), ("G", device.g), ("S", device.s)):
            px, py = pins[pin]
            sheet.label((x + px, y + py), net, px > 0)
    return COLUMN_PITCH * min(columns, len(devices)) + GROUP_GAP


def _port_pins(sheet, cell, left, right):
    """Port symbols: inputs in a column on the left, the rest on the right."""
    inputs = [port for port in cell.ports if port.direction == "in"]
    others = [port for port in cell.ports if port.direction != "in"]
    for index, port in enumerate(cell.ports):
        _check_name("port", port.name)
        if port.direction == "in":
            x, y = left, -LEVEL_PITCH + PORT_PITCH * inputs.index(port)
        else:
            x, y = right, -LEVEL_PITCH + PORT_PITCH * others.index(port)
        sheet.lines.append(f"C {{{PORT_SYMBOLS[port.direction]}}} {_num(x)} {_num(y)} 0 0 "
                           f"{{name=p{index + 1} lab={port.name}}}")


def write_schematic(cell, folder):
    _check_name("cell", cell.name)
    folder = Path(folder)
    sheet = _Sheet()

    # devices, in stacks
    symbols = {}
    for device in cell.devices:
        _check_name("device", device.name)
        for net in (device.d, device.g, device.s, device.b):
            _check_name("net", net)
        if device.model not in symbols:
            symbols[device.model] = _device_symbol(device.model)
    passive_symbols = {}
    for passive in cell.passives:
        _check_name("device", passive.name)
        for _, net in passive.pins:
            _check_name("net", net)
        passive_symbols[passive.name] = _passive_symbol(passive)
    chains, bypasses = _chains(cell.passives, passive_symbols, cell.devices)
    stacked = [device for device in cell.devices if device.name not in bypasses]

    if cell.grid:
        stacks, kinds = [], []
    elif any(_pull_up(device) for device in stacked):
        stacks, kinds = zip(*_cmos_stacks(stacked))
    else:
        stacks = _stacks(stacked)
        kinds = [False] * len(stacks)
    x = _draw_grid(sheet, cell.devices, cell.grid, symbols) if cell.grid and cell.devices else 0
    for members, cmos in zip(stacks, kinds):
        # a net is named with a pin label where it is a port or reaches another stack or a passive
        elsewhere = set(cell.port_names())
        for other in stacks:
            if other is not members:
                for index in other:
                    device = stacked[index]
                    elsewhere |= {device.d, device.g, device.s}
        for instance in cell.instances:
            elsewhere |= set(instance.pins.values())
        for passive in cell.passives:
            elsewhere |= {net for _, net in passive.pins}
        for device in cell.devices:
            if device.name in bypasses:
                elsewhere |= {device.d, device.g, device.s}
        x = _draw_stack(sheet, stacked, members, x, elsewhere, symbols, cmos) + GROUP_GAP

    # kit resistors in series as wired chains, each with the switches that bypass its segments
    lowest = 0
    chained = set()
    for chain in chains:
        switches = [device for owner, device in bypasses.values() if owner is chain]
        outside = set(cell.port_names()) | {net for device in stacked for net in (device.d, device.g, device.s)}
        for instance in cell.instances:
            outside |= set(instance.pins.values())
        for passive in cell.passives:
            if passive not in chain:
                outside |= {net for _, net in passive.pins}
        x, bottom_y = _draw_chain(sheet, chain, passive_symbols, switches, symbols, x, outside)
        lowest = max(lowest, bottom_y)
        chained |= {passive.name for passive in chain}

    # other kit resistors and capacitors, each pin labelled
    for passive in cell.passives:
        if passive.name in chained:
            continue
        reference, short, pins = passive_symbols[passive.name]
        values = "".join(f" {name}={_num(value)}" for name, value in passive.params)
        sheet.lines.append(f"C {{{reference}}} {x + 40} 0 0 0 {{name={passive.name}{values} model={short} spiceprefix=X}}")
        for pin, net in passive.pins:
            px, py = pins[pin]
            sheet.label((x + 40 + px, py), net, px >= 0)
        x += 200
    right = x

    # subcell instances
    subcells = {}
    for instance in cell.instances:
        if instance.cell not in subcells:
            path = folder / f"{instance.cell}.sym"
            if not path.is_file():
                raise FileNotFoundError(f"{path} is missing, write the symbol of {instance.cell} first")
            subcells[instance.cell] = read_pins(path)
    bottom = max(120, -LEVEL_PITCH + PORT_PITCH * len(cell.ports), lowest)
    if cell.grid:
        bottom = max(bottom, LEVEL_PITCH * math.ceil(len(cell.devices) / cell.grid))
    if cell.instances:
        reach_x = max(abs(px) for pins in subcells.values() for px, _ in pins.values()) + 120
        reach_y = max(abs(py) for pins in subcells.values() for _, py in pins.values()) + 80
        # two columns, unless the description places its instances
        places = cell.places or [(index % 2, index // 2) for index in range(len(cell.instances))]
        if len(places) != len(cell.instances):
            raise ValueError(f"{cell.name}: {len(places)} schematic places for {len(cell.instances)} instances")
        for instance, (column, row) in zip(cell.instances, places):
            _check_name("instance", instance.name)
            pins = subcells[instance.cell]
            if set(instance.pins) != set(pins):
                raise ValueError(f"instance {instance.name}: pins {sorted(instance.pins)} "
                                 f"do not match {instance.cell}.sym {sorted(pins)}")
            ix = right + reach_x + 2 * reach_x * column
            iy = 2 * reach_y * row
            # X prefix as in Cell.spice()
            sheet.lines.append(f"C {{{instance.cell}.sym}} {_num(ix)} {_num(iy)} 0 0 {{name=X{instance.name}}}")
            for pin, (px, py) in pins.items():
                net = instance.pins[pin]
                _check_name("net", net)
                if abs(px) >= abs(py):
                    sheet.label((ix + px, iy + py), net, px > 0)
                else:
                    sheet.label((ix + px, iy + py), net, False, rotation=3 if py > 0 else 1)
        columns = max(column for column, _ in cell.places) + 1 if cell.places else 2
        right += 2 * reach_x * columns
        bottom = max(bottom, 2 * reach_y * (max(row for _, row in places) + 1))

    _port_pins(sheet, cell, -160, right + 40)
    lines = [VERSION, f"T {{{BANNER}}} -160 {bottom + 60} 0 0 0.3 0.3 {{}}",
             "G {}", "K {}", "V {}", "S {}", "E {}"] + sheet.lines
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell.name}.sch"
    path.write_text("\n".join(lines) + "\n")
    return path


def _undefined_subcircuits(text):
    defined = {match.group(1).lower()
               for match in re.finditer(r"^\.subckt\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)}
    missing = []
    for line in text.replace("\n+", " ").splitlines():
        if not line.lower().startswith("x"):
            continue
        words = [word for word in line.split()[1:] if "=" not in word]
        if not words or words[-1].startswith(KIT_PREFIX):
            continue
        if words[-1].lower() not in defined:
            missing.append(f"{line.split()[0]} calls undefined subcircuit {words[-1]}")
    return missing


def netlist(cell_name, folder, out_path, rcfile=None):
    """Netlist folder/<cell_name>.sch with xschem into out_path, in LVS form.

    Without rcfile the kit's xschemrc is read and folder is put first on the library path;
    with one, that file alone sets the path.
    """
    executable = shutil.which("xschem")
    if executable is None:
        raise RuntimeError("xschem is not on PATH")
    own_path = rcfile is None
    rcfile = Path(rcfile).resolve() if rcfile else kit_folder() / "xschemrc"
    if not rcfile.is_file():
        raise RuntimeError(f"{rcfile} is missing")
    folder = Path(folder).resolve()
    if re.search(r"[{}\\:]", str(folder)):
        raise RuntimeError(f"{folder} cannot be put on the xschem library path")
    out_path = Path(out_path).resolve()
    out_path.parent.mkdir(parents=True, exist_ok=True)

    # a stale netlist must never pass for a fresh one
    out_path.unlink(missing_ok=True)

    # xschem looks for ~/.xschem, which a CI home does not have
    (Path.home() / ".xschem").mkdir(parents=True, exist_ok=True)

    # The cell folder is put first on the library path because a cell named like a
    # stock symbol (res, capa) would otherwise resolve to that symbol. The bespice
    # server is switched off to keep parallel runs from holding TCP ports.
    setup = ["set lvs_netlist 1", "set bespice_listen_port {}"]
    if own_path:
        setup.append(f"set XSCHEM_LIBRARY_PATH [join [list {{{folder}}} $XSCHEM_LIBRARY_PATH] :]")
    setup = "; ".join(setup)
    # -r keeps stdout and stderr open, otherwise xschem drops its error messages
    command = [
        executable, "-n", "-s", "-q", "-x", "-r",
        "--rcfile", str(rcfile),
        "--tcl", setup,
        "-o", str(out_path.parent),
        "-N", str(out_path),
        str(folder / f"{cell_name}.sch"),
    ]
    try:
        result = subprocess.run(command, stdin=subprocess.DEVNULL, capture_output=True,
                                text=True, timeout=NETLIST_TIMEOUT, cwd=out_path.parent)
    except subprocess.TimeoutExpired as error:
        raise RuntimeError(f"xschem did not finish netlisting {cell_name} "
                           f"in {NETLIST_TIMEOUT} s") from error
    output = result.stdout + result.stderr
    text = out_path.read_text() if out_path.is_file() else ""

    # failure checks
    problems = []
    if result.returncode != 0:
        problems.append(f"xschem exited with status {result.returncode}")
    # paths are taken out before matching because a test folder can be named after an error
    problems += [line for line in output.splitlines() if _ERROR.search(_PATH.sub("", line))]
    problems += [line for line in text.splitlines() if "IS MISSING" in line]
    if not re.search(rf"^\.subckt {re.escape(cell_name)}(\s|$)", text, re.MULTILINE | re.IGNORECASE):
        problems.append(f"no .subckt {cell_name} line in {out_path}")
    problems += _undefined_subcircuits(text)
    if problems:
        raise RuntimeError(f"xschem netlist of {cell_name} failed:\n" + "\n".join(problems)
                           + "\nxschem output:\n" + output)
    return out_path
