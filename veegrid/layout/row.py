"""A row of devices with met2 tracks above for sources and drains and below for gates."""

from ..netlist import PFET
from .devices import TAP, transistor
from .rules import RULE, VIA1_DRAWN, snap
from .tcl import Box, Layout

TRACK_WIDTH = 0.30
TRACK_PITCH = 0.60
DEVICE_GAP = 0.60
RING_CLEARANCE = 0.40
RING_WIDTH = 0.45
CELL_MARGIN = 0.20
TAP_CONTACT = RULE["licon.1"]


def _via(layout, cx, cy):
    layout.paint("m2c", Box.centred(cx, cy, VIA1_DRAWN, VIA1_DRAWN))


def _ring(layout, inner, kind="p"):
    """Tap ring with li and met1 all round, tied by the caller: p-tap to vss, or n-tap to the
    supply of an n-well, which is then drawn over the ring."""
    outer = inner.grow(RING_WIDTH)
    tap, contact = TAP[kind]
    sides = [
        Box(outer.x0, outer.y0, outer.x1, inner.y0),
        Box(outer.x0, inner.y1, outer.x1, outer.y1),
        Box(outer.x0, outer.y0, inner.x0, outer.y1),
        Box(inner.x1, outer.y0, outer.x1, outer.y1),
    ]
    inset = (RING_WIDTH - TAP_CONTACT) / 2
    for side in sides:
        layout.paint(tap, side)
    if kind == "n":
        layout.paint("nwell", outer.grow(RULE["difftap.10"]))
    middle = inner.grow(inset + TAP_CONTACT)
    core = inner.grow(inset)
    strips = [
        Box(middle.x0, middle.y0, middle.x1, core.y0),
        Box(middle.x0, core.y1, middle.x1, middle.y1),
        Box(middle.x0, middle.y0, core.x0, middle.y1),
        Box(core.x1, middle.y0, middle.x1, middle.y1),
    ]
    for strip in strips:
        layout.paint(contact, strip)
        layout.paint("li", strip.grow(RULE["li.5"]))
        layout.paint("viali", strip)
        layout.paint("m1", strip.grow(RULE["m1.5"]))
    # an n-tap ring ties a well and is no guard ring, so only a p-tap ring is the cell's ring
    if kind == "p":
        layout.ring = middle.grow(RULE["m1.5"])
        layout.ring_band = TAP_CONTACT + 2 * RULE["m1.5"]
    return outer, middle


def draw_row(cell, order=None, ground="vss", ring=True, name=None):
    """Draws every device of cell in one row, in the given order, inside a p-tap ring.

    Without the ring the row is a core that veegrid.layout.guard encloses; its tracks then end at
    the core's boundary, and layout.tracks gives them for the enclosing cell.
    """
    layout = Layout(name or cell.name)
    devices = {device.name: device for device in cell.devices}
    order = order or [device.name for device in cell.devices]
    if sorted(order) != sorted(devices):
        raise ValueError(f"{cell.name}: row order {order} does not name every device once")
    models = {device.model for device in cell.devices}
    if len(models) != 1:
        raise ValueError(f"{cell.name}: a row holds nfets or pfets, not {', '.join(sorted(models))}")
    kind = "n" if models == {PFET} else "p"

    # devices
    terminals = []
    extents = []
    x = 0.0
    for name in order:
        found, extent = transistor(layout, x, 0.0, devices[name])
        terminals += found
        extents.append(extent)
        x = snap(extent.x1 + DEVICE_GAP)
    top = max(extent.y1 for extent in extents)
    bottom = min(extent.y0 for extent in extents)
    left = min(extent.x0 for extent in extents)
    right = max(extent.x1 for extent in extents)

    # track order: ports first in port order, then inner nets
    ports = cell.port_names()
    def track_nets(side):
        nets = []
        for terminal in terminals:
            if terminal.side == side and terminal.net not in nets:
                nets.append(terminal.net)
        return sorted(nets, key=lambda net: (net not in ports, ports.index(net) if net in ports else 0, net))
    up_nets = track_nets("up")
    down_nets = track_nets("down")
    if ground not in up_nets:
        up_nets.append(ground)

    tracks = {}
    for index, net in enumerate(up_nets):
        y0 = snap(top + 0.30 + index * TRACK_PITCH)
        tracks[net, "up"] = Box(0, y0, 1, y0 + TRACK_WIDTH)
    for index, net in enumerate(down_nets):
        y1 = snap(bottom - 0.30 - index * TRACK_PITCH)
        tracks[net, "down"] = Box(0, y1 - TRACK_WIDTH, 1, y1)

    # a net with gates and drains (a diode) joins its two tracks with a met1 strap past the row
    half = VIA1_DRAWN / 2
    straps = [net for net in down_nets if net in up_nets]
    for index, net in enumerate(straps):
        cx = snap(right + 0.5 + index * TRACK_PITCH)
        low, high = tracks[net, "down"], tracks[net, "up"]
        layout.paint("m1", Box(cx - half, low.cy - half - 0.03, cx + half, high.cy + half + 0.03))
        _via(layout, cx, low.cy)
        _via(layout, cx, high.cy)
        right = max(right, cx + half)

    content_top = max(box.y1 for box in tracks.values())
    content_bottom = min(box.y0 for box in tracks.values())
    inner = Box(left - RING_CLEARANCE, content_bottom - RING_CLEARANCE,
                right + RING_CLEARANCE, content_top + RING_CLEARANCE)
    if ring:
        outer, middle = _ring(layout, inner, kind)
    else:
        outer = inner
        if kind == "n":
            layout.paint("nwell", inner)

    # tracks run over the ring so that every port reaches the cell's side
    for (net, side), box in tracks.items():
        track = Box(outer.x0, box.y0, outer.x1, box.y1)
        layout.paint("m2", track)
        tracks[net, side] = track
        if net in ports and ring and (side == "up" or (net, "up") not in tracks):
            label = Box(track.x0, track.y0, track.x0 + TRACK_WIDTH, track.y1)
            direction = next(port.direction for port in cell.ports if port.name == net)
            use = "ground" if net == ground else "signal"
            layout.port(net, "m2", label, direction, use)
    if ring:
        _via(layout, snap(outer.x0 + RING_WIDTH / 2), tracks[ground, "up"].cy)

    # stubs from each terminal to its track
    for terminal in terminals:
        track = tracks[terminal.net, terminal.side]
        cx = terminal.box.cx
        if terminal.side == "up":
            stub = Box(cx - half, terminal.box.y0 + 0.1, cx + half, track.cy + half + 0.03)
        else:
            stub = Box(cx - half, track.cy - half - 0.03, cx + half, terminal.box.y1 - 0.05)
        layout.paint("m1", stub)
        _via(layout, cx, track.cy)

    layout.boundary = outer.grow(CELL_MARGIN) if ring else outer
    layout.tracks = tracks
    layout.translate(-layout.boundary.x0, -layout.boundary.y0)
    return layout
