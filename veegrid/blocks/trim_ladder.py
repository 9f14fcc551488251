"""The res_xhigh_po trim ladder of ref80u's R1 and R2 (doc/reference.md).

A base of identical units, then segments of 1, 2, 4 ... units in series, each bypassed by an
nfet_01v8. Code c puts base + c units in series: bit b of c sets trim_n<b> low, which keeps
segment b's switch off.
"""

from ..layout.guard import enclose
from ..layout.row import TRACK_WIDTH, _via, draw_row
from ..layout.rules import VIA1_DRAWN, snap
from ..layout.tcl import Box
from ..netlist import NFET, Cell, Device, Passive, Port

RESISTOR = "sky130_fd_pr__res_xhigh_po"
GROUND = "vss"
DUMMIES = ("RD0", "RD1")
# each ladder by cell name, with the [trim] key of its unit's length
LADDERS = {"trim_ladder": "unit_l_um", "trim_ladder_r2": "r2_unit_l_um"}

# Magic's res_xhigh_po generator: body drawn 0.16 um short of l, a 2.16 um contact at each end,
# and met1 over each contact set in 0.02 um at the sides, 0.055 um at the body and 0.06 um at
# the end. Spacing from the generator's own rows of resistors.
CONTACT_LENGTH = 2.16
BODY_SHORTENING = 0.16
PAD_SIDE = 0.02
PAD_BODY = 0.055
PAD_END = 0.06
UNIT_SPACING = 0.48
# clearances: core edge to resistor or switch, switch row to resistor row
EDGE = 0.4
ROW_GAP = 1.0
SWITCH_OFFSET = 4.0
NARROW = 0.2
WIRE = 0.3
# a wire that ends at a via runs on past its centre by this much, for via.5a and met2.5
VIA_REACH = VIA1_DRAWN / 2 + 0.03


def ports(segments):
    return ([Port("top", "inout"), Port("bottom", "inout")]
            + [Port(f"trim_n{bit}", "in") for bit in range(segments)] + [Port(GROUND, "inout")])


def units(base, segments, code=None):
    """Units in series from top to bottom as (name, upper net, lower net, carries), and bypass
    switches as (name, drain, gate, source). Code None draws every segment; with a code,
    carries is False for the units of a bypassed segment."""
    joints = [f"j{bit}" for bit in range(segments)] + ["bottom"]
    nets = ["top"] + [f"b{index}" for index in range(1, base)] + [joints[0]]
    found = [(f"RB{index}", nets[index], nets[index + 1], True) for index in range(base)]
    switches = []
    for bit in range(segments):
        count = 1 << bit
        carries = code is None or bool(code >> bit & 1)
        nets = [joints[bit]] + [f"s{bit}_{index}" for index in range(1, count)] + [joints[bit + 1]]
        found += [(f"RS{bit}_{index}", nets[index], nets[index + 1], carries) for index in range(count)]
        switches.append((f"M{bit}", joints[bit], f"trim_n{bit}", joints[bit + 1]))
    return found, switches


def gate_levels(code, segments, high):
    """Level of trim_n<b> for a code: low where bit b is set, so that segment b stays in."""
    return ["0" if code >> bit & 1 else high for bit in range(segments)]


def unit_length(design, name):
    if name not in LADDERS:
        raise ValueError(f"no trim ladder {name}; the ladders are {', '.join(LADDERS)}")
    return design.values["trim"][LADDERS[name]]


def describe(design, name="trim_ladder"):
    trim = design.values["trim"]
    found, switches = units(trim["base_units"], trim["segments"])
    size = (("W", trim["unit_w_um"]), ("L", unit_length(design, name)))
    passives = [Passive(name, RESISTOR, (("M", lower), ("P", upper), ("B", GROUND)), size)
                for name, upper, lower, _ in found]
    passives += [Passive(name, RESISTOR, (("M", GROUND), ("P", GROUND), ("B", GROUND)), size) for name in DUMMIES]
    devices = [Device(name, NFET, trim["switch_w_um"], trim["switch_l_um"], d=drain, g=gate, s=source, b=GROUND,
                      nf=trim["switch_fingers"]) for name, drain, gate, source in switches]
    return Cell(name, ports(trim["segments"]), devices, passives=passives)


def generator(width):
    return f"{RESISTOR}_{width:.2f}".replace(".", "p")


def layout(design, name="trim_ladder"):
    """Core of the switch row with the resistor row above it, and the top cell that encloses the
    core in a guard ring."""
    trim = design.values["trim"]
    cell = describe(design, name)
    width, length = trim["unit_w_um"], unit_length(design, name)
    height = length - BODY_SHORTENING + 2 * CONTACT_LENGTH
    pitch = snap(width + UNIT_SPACING)

    core = draw_row(cell, [device.name for device in cell.devices], ring=False, name=f"{name}_core")
    core.translate(SWITCH_OFFSET, 0)
    row_y = snap(core.boundary.y1 + ROW_GAP)
    row_x = EDGE

    # resistor row: a dummy, the chain of units, a dummy
    found, _ = units(trim["base_units"], trim["segments"])
    names = [DUMMIES[0]] + [name for name, *_ in found] + [DUMMIES[1]]
    parameters = (("w", f"{width:g}"), ("l", f"{length:g}"), ("guard", 0), ("nx", 1), ("m", 1),
                  ("full_metal", 1), ("vias", 1))
    for column, name in enumerate(names):
        core.generate(generator(width), name, parameters, row_x + column * pitch, row_y)

    def pad(column, side):
        x0 = row_x + column * pitch
        centre = row_y + height / 2
        body = (length - BODY_SHORTENING) / 2
        if side == "top":
            return Box(x0 + PAD_SIDE, centre + body + PAD_BODY, x0 + width - PAD_SIDE, row_y + height - PAD_END)
        return Box(x0 + PAD_SIDE, row_y + PAD_END, x0 + width - PAD_SIDE, centre - body - PAD_BODY)

    # the chain enters unit 0 at its top and turns at the bottom after every even unit
    joins = {}
    for index in range(len(found) - 1):
        side = "bottom" if index % 2 == 0 else "top"
        left, right = pad(index + 1, side), pad(index + 2, side)
        core.paint("m1", Box(left.cx, left.y0, right.cx, left.y1))
        if (found[index][2], "up") in core.tracks:
            joins[found[index][2]] = (snap((left.x1 + right.x0) / 2), side)
    last = len(found)
    joins["bottom"] = (snap(pad(last, "bottom").cx), "bottom")

    # tracks run the core's full width, so that each joint drops straight onto its own
    right = row_x + (len(names) - 1) * pitch + width + EDGE
    for key, track in list(core.tracks.items()):
        if key[1] == "up":
            core.paint("m2", Box(track.x1 - TRACK_WIDTH, track.y0, right, track.y1))
        core.paint("m2", Box(0, track.y0, track.x0 + TRACK_WIDTH, track.y1))
        core.tracks[key] = Box(0, track.y0, right if key[1] == "up" else track.x1, track.y1)

    # joints down to their tracks in met1; the one that joins at the top drops between its units
    for net, (x, side) in joins.items():
        track = core.tracks[net, "up"]
        if side == "top":
            core.paint("m1", Box(x - NARROW / 2, row_y - 2 * WIRE, x + NARROW / 2, pad(0, "top").y1))
            reach = row_y - WIRE
        else:
            reach = row_y + WIRE
        core.paint("m1", Box(x - WIRE / 2, track.cy - VIA_REACH, x + WIRE / 2, reach))
        _via(core, x, track.cy)

    # dummies: both ends on one met1 plate, dropped onto the vss track
    ground = core.tracks[GROUND, "up"]
    for column in (0, len(names) - 1):
        top, bottom = pad(column, "top"), pad(column, "bottom")
        core.paint("m1", Box(top.x0, bottom.y0, top.x1, top.y1))
        core.paint("m1", Box(top.cx - WIRE / 2, ground.cy - VIA_REACH, top.cx + WIRE / 2, bottom.y0))
        _via(core, top.cx, ground.cy)

    # the top of the chain leaves on a met2 track of its own above the row
    entry = pad(1, "top")
    _via(core, entry.cx, entry.cy)
    core.paint("m2", Box(0, entry.cy - TRACK_WIDTH / 2, entry.cx + VIA_REACH, entry.cy + TRACK_WIDTH / 2))
    core.tracks["top", "up"] = Box(0, entry.cy - TRACK_WIDTH / 2, entry.cx, entry.cy + TRACK_WIDTH / 2)

    core.boundary = Box(0, core.boundary.y0, right, row_y + height + EDGE)
    return cell, core, enclose(cell, core)
