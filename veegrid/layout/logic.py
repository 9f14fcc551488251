"""CMOS cells on one row height, which abut on shared rails: nfets over a p-tap band and the vss
rail at the bottom, pfets in an n-well under an n-tap band and the vddd rail at the top, and
vertical gates between them."""

from dataclasses import dataclass, field

from ..netlist import NFET, PFET
from .devices import (CONTACT, CONTACT_INSET, M1_END, M1_SIDE, PAD_ENCLOSURE, PAD_SIDE, contact_strip, diffusion,
                      gate_pad, mcon, tap_strip)
from .rules import RULE, snap
from .tcl import Box, Layout

GROUND = "vss"
SUPPLY = "vddd"

ROW_HEIGHT = 4.80
RAIL = 0.52
TAP_BAND = 0.45
WELL_ENCLOSURE = max(RULE["difftap.8"], RULE["difftap.10"])
WELL_TO_NDIFF = RULE["difftap.9"]
DIFF_TO_TAP = 0.30
# the p-tap keeps half of difftap.3 inside the cell's sides, so that its implant stays inside too
TAP_INSET = RULE["difftap.3"] / 2
NFET_BOTTOM = TAP_BAND + DIFF_TO_TAP
PFET_TOP = ROW_HEIGHT - WELL_ENCLOSURE - TAP_BAND - DIFF_TO_TAP
WELL_BOTTOM = 2.01
MAX_NFET_W = snap(WELL_BOTTOM - WELL_TO_NDIFF - NFET_BOTTOM)
MAX_PFET_W = snap(PFET_TOP - WELL_ENCLOSURE - WELL_BOTTOM)

# x steps between a contact column and a gate. A column whose li crosses between the devices
# pushes its gates' pads away, so that li keeps li.3 from the pad.
EDGE = 0.33
GATE_STEP = 0.24
CROSSING_STEP = 0.28
BETWEEN_CROSSINGS = 0.34
PAD_SHIFT = 0.06

# a pad's li keeps li.3 from the ends of the contact strips above and below it
HALF = CONTACT / 2
PAD_CLEARANCE = snap(RULE["li.5"] - CONTACT_INSET + RULE["li.3"] + HALF + RULE["li.5"])
TRACK_HALF = HALF + M1_SIDE
PAD_WIDTH = CONTACT + 2 * PAD_SIDE
PAD_HEIGHT = CONTACT + 2 * PAD_ENCLOSURE
TRACK_END = HALF + M1_END


@dataclass
class Plan:
    """Nets along the nfet and pfet diffusions, left to right: contact, gate, contact, and so on,
    None where a side has no diffusion. tracks gives the y of the met1 track of each net whose
    pieces the li does not join."""

    n: list
    p: list
    tracks: dict = field(default_factory=dict)


@dataclass
class Island:
    x: float
    low: float        # range of y where an mcon fits on its li
    high: float
    li: Box


def _match(cell, model, nets, used):
    """The device of each gate on one side, found by its gate net and its two channel nets."""
    found = {}
    for index in range(1, len(nets), 2):
        if nets[index] is None:
            continue
        left, right = nets[index - 1], nets[index + 1]
        if left is None or right is None:
            raise ValueError(f"{cell.name}: gate {index} of the {model} side has no diffusion beside it")
        for device in cell.devices:
            if (device.name not in used and device.model == model and device.g == nets[index]
                    and {device.d, device.s} == {left, right} and device.nf == 1):
                found[index] = device
                used.add(device.name)
                break
        else:
            raise ValueError(f"{cell.name}: no {model} with gate {nets[index]} between {left} and {right}")
    return found


def _runs(devices, slots):
    """Runs of gates that share one diffusion, as lists of gate indices."""
    runs = []
    for index in range(1, slots, 2):
        if index not in devices:
            continue
        if runs and runs[-1][-1] == index - 2:
            runs[-1].append(index)
        else:
            runs.append([index])
    return runs


def draw(cell, plan):
    if len(plan.n) != len(plan.p) or len(plan.n) % 2 == 0:
        raise ValueError(f"{cell.name}: the plan needs one odd-length list of nets on each side")
    slots = len(plan.n)
    used = set()
    sides = {"n": _match(cell, NFET, plan.n, used), "p": _match(cell, PFET, plan.p, used)}
    missing = [device.name for device in cell.devices if device.name not in used]
    if missing:
        raise ValueError(f"{cell.name}: the plan leaves out {' '.join(missing)}")
    for index in range(1, slots, 2):
        if None not in (plan.n[index], plan.p[index]) and plan.n[index] != plan.p[index]:
            raise ValueError(f"{cell.name}: gate {index} carries {plan.n[index]} and {plan.p[index]}")
    for device in sides["n"].values():
        if device.w > MAX_NFET_W:
            raise ValueError(f"{cell.name}: {device.name} is {device.w} um wide, the row holds {MAX_NFET_W} um")
    for device in sides["p"].values():
        if device.w > MAX_PFET_W:
            raise ValueError(f"{cell.name}: {device.name} is {device.w} um wide, the row holds {MAX_PFET_W} um")

    # columns that join the two sides in li
    crossing = {index for index in range(0, slots, 2)
                if plan.n[index] is not None and plan.n[index] == plan.p[index]}

    widths = {side: [device.w for device in devices.values()] for side, devices in sides.items()}
    n_top = NFET_BOTTOM + max(widths["n"], default=0)
    p_bottom = PFET_TOP - max(widths["p"], default=0)
    pad_low, pad_high = snap(n_top + PAD_CLEARANCE), snap(p_bottom - PAD_CLEARANCE)
    if pad_high < pad_low:
        raise ValueError(f"{cell.name}: no room for the gate pads between the nfets and the pfets")
    tier = snap((n_top + p_bottom) / 2)
    levels = {index: min(max(plan.tracks.get(plan.n[index] or plan.p[index], tier), pad_low), pad_high)
              for index in range(1, slots, 2) if (plan.n[index] or plan.p[index]) is not None}

    # x of every column and gate, and the shift of each gate's pad
    x = [EDGE]
    shifts = {}
    for index in range(1, slots, 2):
        left, right = index - 1 in crossing, index + 1 in crossing
        if left and right:
            steps, shifts[index] = (BETWEEN_CROSSINGS, BETWEEN_CROSSINGS), 0.0
        else:
            steps = (CROSSING_STEP if left else GATE_STEP, CROSSING_STEP if right else GATE_STEP)
            shifts[index] = PAD_SHIFT if left else -PAD_SHIFT if right else 0.0
        gate = snap(x[-1] + steps[0])

        # a pad pushed toward the pad before it at the same height moves its gate on by the shortfall
        before = index - 2
        if index in levels and before in levels and abs(levels[index] - levels[before]) < PAD_HEIGHT + RULE["poly.2"]:
            shortfall = (x[before] + shifts[before]) + PAD_WIDTH + RULE["poly.2"] - (gate + shifts[index])
            if shortfall > 0:
                gate = snap(gate + shortfall)
        x.append(gate)
        x.append(snap(x[-1] + steps[1]))
    width = snap(x[-1] + EDGE)

    layout = Layout(cell.name)

    # diffusion and contacts
    terminals = {}
    for side, nets, model in (("n", plan.n, NFET), ("p", plan.p, PFET)):
        devices = sides[side]
        for run in _runs(devices, slots):
            sizes = {devices[index].w for index in run}
            if len(sizes) > 1:
                raise ValueError(f"{cell.name}: gates {run} share a diffusion but not a width")
            w = sizes.pop()
            y0, y1 = (NFET_BOTTOM, NFET_BOTTOM + w) if side == "n" else (PFET_TOP - w, PFET_TOP)
            x0 = x[run[0] - 1] - HALF - CONTACT_INSET
            x1 = x[run[-1] + 1] + HALF + CONTACT_INSET
            diffusion(layout, model, Box(x0, y0, x1, y1))
            for index in [run[0] - 1] + [gate + 1 for gate in run]:
                net = nets[index]
                inner = index - 1 in devices and index + 1 in devices
                if inner and net not in cell.port_names() and _uses(cell, net) == 2:
                    continue
                li = contact_strip(layout, model, x[index], y0, y1)
                terminals[side, index] = li

    # rails, and columns that cross between the sides
    # the vss band reaches the cell's edge, where it merges with a neighbour's below
    p_tap = Box(TAP_INSET, TAP_INSET, width - TAP_INSET, TAP_BAND)
    band_n = Box(0, 0, width, p_tap.cy + HALF + RULE["li.5"])
    n_tap = Box(WELL_ENCLOSURE, PFET_TOP + DIFF_TO_TAP, width - WELL_ENCLOSURE, ROW_HEIGHT - WELL_ENCLOSURE)
    band_p = Box(0, n_tap.cy - HALF - RULE["li.5"], width, n_tap.cy + HALF + RULE["li.5"])
    islands = {}
    for (side, index), li in terminals.items():
        net = (plan.n if side == "n" else plan.p)[index]
        if side == "n" and net == GROUND:
            layout.paint("li", Box(li.x0, band_n.y0, li.x1, li.y1))
        elif side == "p" and net == SUPPLY:
            layout.paint("li", Box(li.x0, li.y0, li.x1, band_p.y1))
        elif net in (GROUND, SUPPLY):
            raise ValueError(f"{cell.name}: {net} on the {side} side, away from its rail")
        elif index in crossing:
            if side == "n":
                strip = layout.paint("li", Box(li.x0, li.y0, li.x1, terminals["p", index].y1))
                islands.setdefault(net, []).append(Island(x[index], strip.y0 + HALF, strip.y1 - HALF, strip))
        else:
            islands.setdefault(net, []).append(Island(x[index], li.y0 + HALF, li.y1 - HALF, li))

    # gates, each with its pad between the sides
    for index in range(1, slots, 2):
        net = plan.n[index] or plan.p[index]
        if net is None:
            continue
        cx = x[index]
        cy = levels[index]
        pad, li = gate_pad(layout, snap(cx + shifts[index]), cy)
        bottom = NFET_BOTTOM - RULE["poly.8"] if index in sides["n"] else pad.y0
        top = PFET_TOP + RULE["poly.8"] if index in sides["p"] else pad.y1
        half = _length(sides, index) / 2
        layout.paint("poly", Box(cx - half, bottom, cx + half, top))
        islands.setdefault(net, []).append(Island(li.cx, cy, cy, li))

    # met1 tracks for nets whose pieces the li leaves apart
    tracks = {}
    metal = []
    for net, pieces in islands.items():
        if len(pieces) > 1 and net not in plan.tracks:
            raise ValueError(f"{cell.name}: {net} is in {len(pieces)} pieces and has no track")
        if net not in plan.tracks:
            continue
        y = plan.tracks[net]
        for piece in pieces:
            landing = snap(min(max(y, piece.low), piece.high))
            mcon(layout, piece.x, landing)
            if landing != y:
                jog = layout.paint("m1", Box(piece.x - TRACK_HALF, min(landing, y) - TRACK_HALF,
                                             piece.x + TRACK_HALF, max(landing, y) + TRACK_HALF))
                metal.append((net, jog))
        xs = [piece.x for piece in pieces]
        tracks[net] = layout.paint("m1", Box(min(xs) - TRACK_END, y - TRACK_HALF, max(xs) + TRACK_END, y + TRACK_HALF))
        metal.append((net, tracks[net]))
    _check_tracks(cell, metal)

    # taps, rails and the well
    tap_strip(layout, "p", p_tap)
    layout.paint("li", band_n)
    ground = layout.paint("m1", Box(0, 0, width, RAIL))
    tap_strip(layout, "n", n_tap)
    layout.paint("li", band_p)
    supply = layout.paint("m1", Box(0, ROW_HEIGHT - RAIL, width, ROW_HEIGHT))
    layout.paint("nwell", Box(0, WELL_BOTTOM, width, ROW_HEIGHT))

    # ports: rails, then a track, a crossing column or a pad of each signal
    for port in cell.ports:
        if port.name == GROUND:
            layout.port(port.name, "m1", ground, port.direction, "ground")
        elif port.name == SUPPLY:
            layout.port(port.name, "m1", supply, port.direction, "power")
        elif port.name in tracks:
            layout.port(port.name, "m1", tracks[port.name], port.direction)
        elif port.name in islands:
            li = islands[port.name][0].li
            if li.height > 2 * CONTACT:
                li = Box(li.x0, n_top, li.x1, p_bottom)
            layout.port(port.name, "li", li, port.direction)
        else:
            raise ValueError(f"{cell.name}: port {port.name} reaches no drawn net")

    layout.boundary = Box(0, 0, width, ROW_HEIGHT)
    return layout


def _check_tracks(cell, metal):
    """Refuses a track or jog of one net that comes within m1.2 of another net's."""
    space = RULE["m1.2"]
    for index, (net, box) in enumerate(metal):
        for other, near in metal[index + 1:]:
            apart = (box.x0 >= near.x1 + space or near.x0 >= box.x1 + space
                     or box.y0 >= near.y1 + space or near.y0 >= box.y1 + space)
            if other != net and not apart:
                raise ValueError(f"{cell.name}: the met1 of {net} and {other} meet near x {max(box.x0, near.x0):.3f}")


def _length(sides, index):
    lengths = {devices[index].l for devices in sides.values() if index in devices}
    if len(lengths) > 1:
        raise ValueError(f"gate {index} has two lengths {sorted(lengths)}")
    return lengths.pop() if lengths else RULE["poly.1a"]


def _uses(cell, net):
    return sum((device.d, device.s).count(net) + (device.g == net) for device in cell.devices)
