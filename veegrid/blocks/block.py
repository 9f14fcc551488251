"""A block drawn from its description: its nfets in one row and its pfets in another, stacked with
the cells it places, joined by a bus of met3 lines at the left and closed in a guard ring."""

from ..layout.capacitor import mim
from ..layout.guard import guard_ring
from ..layout.row import CELL_MARGIN, DEVICE_GAP, RING_CLEARANCE, RING_WIDTH, TRACK_WIDTH, _via, draw_row
from ..layout.rules import RULE, SD_LENGTH, VIA2_DRAWN, snap
from ..layout.stack import Part, assemble
from ..layout.tcl import Box, Layout
from ..netlist import NFET, PFET, Cell, Port
from . import trim_ladder as ladder

GROUND = "vss"
PORT_LENGTH = 0.4


def external_nets(cell, groups):
    """Nets that more than one group of the block uses, and the block's ports."""
    seen = {}
    for index, nets in enumerate(groups):
        for net in nets:
            seen.setdefault(net, set()).add(index)
    return {net for net, users in seen.items() if len(users) > 1} | set(cell.port_names())


def length(device):
    """Length along the row that a device takes, its gap to the next included."""
    return device.nf * device.l + (device.nf + 1) * SD_LENGTH + DEVICE_GAP


def split(devices, longest):
    """devices in order, cut into runs no longer than longest where the order allows."""
    runs, run, used = [], [], 0.0
    for device in devices:
        if run and used + length(device) > longest:
            runs.append(run)
            run, used = [], 0.0
        run.append(device)
        used += length(device)
    return runs + ([run] if run else [])


def rows(cell, supply, order=None, longest=None):
    """The block's nfets and pfets as row cells, cut into rows no longer than longest; order gives
    the devices' order."""
    other = [device.name for device in cell.devices if device.model not in (NFET, PFET)]
    if other:
        raise ValueError(f"{cell.name}: no row draws {', '.join(other)}")
    ranked = {name: index for index, name in enumerate(order or [])}
    devices = sorted(cell.devices, key=lambda device: ranked.get(device.name, len(ranked)))
    groups = []
    for suffix, model, ground in (("nrow", NFET, GROUND), ("prow", PFET, supply)):
        members = [device for device in devices if device.model == model]
        runs = split(members, longest) if longest else [members] if members else []
        for index, run in enumerate(runs):
            name = suffix if len(runs) == 1 else f"{suffix}{index}"
            groups.append((name, run, ground))

    nets = [{net for device in run for net in (device.d, device.g, device.s)} for _, run, _ in groups]
    instance_nets = [set(instance.pins.values()) for instance in cell.instances]
    passive_nets = [{net for passive in cell.passives for pin, net in passive.pins if pin != "B"}]
    shared = external_nets(cell, nets + instance_nets + passive_nets)
    found = []
    for (suffix, run, ground), own in zip(groups, nets):
        ports = [Port(net, "inout") for net in sorted(own | {ground}) if net in shared or net == ground]
        row = Cell(f"{cell.name}_{suffix}", ports, list(run))
        drawn = draw_row(row, [device.name for device in run], ground=ground)

        # nets that stay in the row are labelled too, so that its LEF has a pin for every track
        labelled = {text for text, *_ in drawn.labels}
        for (net, side), track in drawn.tracks.items():
            if net not in labelled and (side == "up" or (net, "up") not in drawn.tracks):
                drawn.port(net, "m2", Box(track.x0, track.y0, track.x0 + TRACK_WIDTH, track.y1), "inout", "signal")
                labelled.add(net)
        found.append((row, drawn))
    return found


def layout(cell, layouts, supply, order=None, longest=None):
    """The block's top cell and the row layouts it places; layouts holds the drawn cells that its
    instances place. Rows are cut at longest, the widest of those cells by default."""
    if longest is None and cell.instances:
        longest = max(layouts[instance.cell].boundary.width for instance in cell.instances)
    drawn_rows = rows(cell, supply, order, longest)
    parts = [Part(instance.name, layouts[instance.cell], dict(instance.pins)) for instance in cell.instances]
    for row, drawn in drawn_rows:
        nets = {port.name: port.name for port in row.ports}
        inner = {text for text, *_ in drawn.labels if text not in nets}
        parts.append(Part(f"X{row.name.removeprefix(cell.name + '_')}", drawn, nets, inner))
    placed = [drawn for _, drawn in drawn_rows]
    if cell.passives:
        drawn = passive_part(f"{cell.name}_passives", cell.passives)
        parts.append(Part("Xpassives", drawn, {text: text for text, *_ in drawn.labels}))
        placed.append(drawn)

    top = Layout(cell.name)
    lines, extent = assemble(top, parts, x=0.0, y=0.0)

    # ring round the parts and the bus, tied to the ground line below the parts
    left = min(line.x0 for line in lines.values())
    inner = Box(left, extent.y0, extent.x1, extent.y1).grow(RING_CLEARANCE + 0.6)
    outer = guard_ring(top, inner)
    ground = lines[GROUND]
    tie_y = snap(extent.y0 - 0.5)
    top.paint("m3", Box(ground.x0, tie_y - 0.2, ground.x1, ground.y1))
    top.paint("m2", Box(outer.x0, tie_y - 0.15, ground.x1, tie_y + 0.15))
    top.paint("m2", Box.centred(ground.cx, tie_y, 0.28, 0.37))
    top.paint("m3c", Box.centred(ground.cx, tie_y, 0.28, 0.28))
    _via(top, snap(outer.x0 + RING_WIDTH / 2), tie_y)

    # ports: each port's line runs up over the ring to the cell's margin, short of the top edge,
    # so that a copy mirrored above keeps met3 spacing from it
    ceiling = snap(outer.y1 + CELL_MARGIN)
    end = snap(outer.y1 + 0.05)
    for port in cell.ports:
        line = lines.get(port.name)
        if line is None:
            raise ValueError(f"{cell.name}: port {port.name} reaches no part")
        top.paint("m3", Box(line.x0, line.y0, line.x1, end))
        label = Box(line.x0, end - PORT_LENGTH, line.x1, end)
        use = {"vss": "ground", "vdda": "power", "vddd": "power"}.get(port.name, "signal")
        top.paint("m3", label)
        top.port(port.name, "m3", label, port.direction, use)

    top.boundary = Box(outer.x0 - CELL_MARGIN, outer.y0 - CELL_MARGIN, outer.x1 + CELL_MARGIN, ceiling)
    top.translate(-top.boundary.x0, -top.boundary.y0)
    return top, placed


# resistor units and mim capacitors of a block, in a row with met2 tracks to the left edge

RESISTOR = "sky130_fd_pr__res_xhigh_po"
MIM = "sky130_fd_pr__cap_mim_m3_1"
TRACK = 0.3
TRACK_STEP = 0.6
EDGE = 0.6
GAP = 2.0


def _parameters(passive):
    return {name.lower(): value for name, value in passive.params}


def passive_part(name, passives):
    """Layout of the block's resistor units and capacitors, every net on a met2 track that runs to
    the left edge and is labelled there; resistors hang from tracks above and below, capacitors
    sit on a shared met3 plate of their c1 net."""
    resistors = [passive for passive in passives if passive.model == RESISTOR]
    capacitors = [passive for passive in passives if passive.model == MIM]
    other = [passive.name for passive in passives if passive not in resistors + capacitors]
    if other:
        raise ValueError(f"{name}: no drawing for {', '.join(other)}")
    part = Layout(name)
    pins = lambda passive: dict(passive.pins)

    # nets: the resistors' upper ends above the row, their lower ends and the capacitors' plates below
    upper = sorted({pins(passive)["P"] for passive in resistors})
    lower = sorted({pins(passive)["M"] for passive in resistors} - set(upper))
    plates = []
    for passive in capacitors:
        for pin in ("c0", "c1"):
            net = pins(passive)[pin]
            if net not in upper + lower + plates:
                plates.append(net)
    below = lower + plates
    x = EDGE + 1.0
    body = 0.0
    placed = []
    for passive in resistors:
        size = _parameters(passive)
        width, length = size["w"], size["l"]
        height = length - ladder.BODY_SHORTENING + 2 * ladder.CONTACT_LENGTH
        placed.append((passive, x, width, length, height))
        body = max(body, height)
        x = snap(x + width + GAP)
    row_y = snap(EDGE + len(below) * TRACK_STEP + 1.0)
    tracks = {}
    for index, net in enumerate(below):
        y0 = snap(EDGE + index * TRACK_STEP)
        tracks[net] = Box(0, y0, 1, y0 + TRACK)
    for index, net in enumerate(upper):
        y0 = snap(row_y + body + 1.0 + index * TRACK_STEP)
        tracks[net] = Box(0, y0, 1, y0 + TRACK)

    # resistors from the kit's generator, joined to their tracks in met1
    half = 0.16
    for passive, x0, width, length, height in placed:
        parameters = (("w", f"{width:g}"), ("l", f"{length:g}"), ("guard", 0), ("nx", 1), ("m", 1),
                      ("full_metal", 1), ("vias", 1))
        part.generate(ladder.generator(width), passive.name, parameters, x0, row_y)
        centre = row_y + height / 2
        span = (length - ladder.BODY_SHORTENING) / 2
        top_pad = Box(x0 + ladder.PAD_SIDE, centre + span + ladder.PAD_BODY, x0 + width - ladder.PAD_SIDE,
                      row_y + height - ladder.PAD_END)
        bottom_pad = Box(x0 + ladder.PAD_SIDE, row_y + ladder.PAD_END, x0 + width - ladder.PAD_SIDE,
                         centre - span - ladder.PAD_BODY)
        for pad, pin in ((top_pad, "P"), (bottom_pad, "M")):
            track = tracks[pins(passive)[pin]]
            cx = snap(pad.cx)
            low, high = sorted((pad.cy, track.cy))
            part.paint("m1", Box(cx - 0.15, low - half, cx + 0.15, high + half))
            _via(part, cx, track.cy)
    right = x

    # capacitors on one met3 plate of their c1 net, top plates joined to their c0 track
    if capacitors:
        bottoms = {pins(passive)["c1"] for passive in capacitors}
        if len(bottoms) != 1:
            raise ValueError(f"{name}: capacitors share one bottom plate, not {', '.join(sorted(bottoms))}")
        margin = RULE["capm.3"] + 0.5
        y0 = snap(EDGE + len(below) * TRACK_STEP + 2.0)
        cap_x = right
        tops = []
        for passive in capacitors:
            size = _parameters(passive)
            top = mim(part, cap_x + margin, y0 + margin, size["w"], size["l"])
            tops.append((passive, top))
            cap_x = snap(cap_x + size["w"] + 2 * margin)
        plate = part.paint("m3", Box(right, y0, cap_x, y0 + margin * 2 + max(_parameters(p)["l"] for p in capacitors)))
        bottom_track = tracks[bottoms.pop()]
        for cx in (snap(plate.x0 + 0.5), snap(plate.x1 - 0.5)):
            part.paint("m3", Box(cx - 0.2, bottom_track.cy - 0.2, cx + 0.2, plate.y0 + 0.1))
            part.paint("m3c", Box.centred(cx, bottom_track.cy, VIA2_DRAWN, VIA2_DRAWN))
            part.paint("m2", Box.centred(cx, bottom_track.cy, VIA2_DRAWN, 0.37))
        for passive, top in tops:
            track = tracks[pins(passive)["c0"]]
            cx = snap(top.cx)
            # capm.11 keeps unrelated met3 1.34 um from the capacitor
            drop = snap(plate.y0 - 1.3)
            part.paint("m4", Box(cx - 0.3, drop - 0.3, cx + 0.3, top.y0 + 0.1))
            part.paint("via3", Box.centred(cx, drop, 0.32, 0.32))
            part.paint("m3", Box(cx - 0.2, track.cy - 0.2, cx + 0.2, drop + 0.2))
            part.paint("m3c", Box.centred(cx, track.cy, VIA2_DRAWN, VIA2_DRAWN))
            part.paint("m2", Box.centred(cx, track.cy, VIA2_DRAWN, 0.37))
        right = cap_x

    # tracks across the part, labelled at the left edge
    right = snap(right + EDGE)
    for net, track in tracks.items():
        part.tracks[net, "up"] = part.paint("m2", Box(0.2, track.y0, right, track.y1))
        label = Box(0.2, track.y0, 0.5, track.y1)
        part.port(net, "m2", label, "inout", "ground" if net == GROUND else "signal")
    top_y = max(track.y1 for track in tracks.values())
    if capacitors:
        top_y = max(top_y, plate.y1)
    part.boundary = Box(0, 0, right, snap(top_y + EDGE))
    return part
