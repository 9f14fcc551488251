"""The p-tap guard ring, and a cell that encloses a core in one."""

from .row import CELL_MARGIN, RING_CLEARANCE, RING_WIDTH, TRACK_WIDTH, _ring, _via
from .rules import snap
from .tcl import Box, Layout


def guard_ring(layout, inner):
    """Closed p-tap ring (tap, licon, li, mcon and met1) just outside inner; returns its outer edge."""
    outer, _ = _ring(layout, inner)
    return outer


def label_tracks(cell, core, ground="vss"):
    """Labels each net's met2 track end in core, the cell's ports first in port order, so that
    the core's LEF has a pin for every net that has a track."""
    ports = {port.name: port for port in cell.ports}
    names = cell.port_names()
    nets = sorted(dict.fromkeys(net for net, _ in core.tracks),
                  key=lambda net: (net not in names, names.index(net) if net in names else 0))
    for net in nets:
        track = core.tracks.get((net, "up")) or core.tracks[net, "down"]
        direction = ports[net].direction if net in ports else "inout"
        use = "ground" if net == ground else "signal"
        core.port(net, "m2", Box(track.x0, track.y0, track.x0 + TRACK_WIDTH, track.y1), direction, use)


def enclose(cell, core, instance="Xcore", ground="vss"):
    """Top cell of cell's name: core placed as instance, a guard ring round it, port tracks
    carried out over the ring and labelled, and the ground track tied to the ring.

    The core's own track ends are labelled as well."""
    label_tracks(cell, core, ground)
    top = Layout(cell.name)
    top.place(core.name, instance, RING_CLEARANCE, RING_CLEARANCE)
    placed = core.boundary.moved(RING_CLEARANCE, RING_CLEARANCE)
    inner = placed.grow(RING_CLEARANCE)
    outer = guard_ring(top, inner)

    ports = {port.name: port for port in cell.ports}
    for (net, side), track in core.tracks.items():
        if net not in ports or (side == "down" and (net, "up") in core.tracks):
            continue
        track = track.moved(RING_CLEARANCE, RING_CLEARANCE)
        lead = Box(outer.x0, track.y0, track.x0 + TRACK_WIDTH, track.y1)
        top.paint("m2", lead)
        label = Box(lead.x0, lead.y0, lead.x0 + TRACK_WIDTH, lead.y1)
        use = "ground" if net == ground else "signal"
        top.port(net, "m2", label, ports[net].direction, use)
        if net == ground:
            _via(top, snap(outer.x0 + RING_WIDTH / 2), track.cy)

    top.boundary = outer.grow(CELL_MARGIN)
    top.translate(-top.boundary.x0, -top.boundary.y0)
    return top
