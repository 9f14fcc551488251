"""Parts stacked in a column, each with its pins on met2 at its left edge, joined by vertical met3
lines in a bus at the left, one line for each net."""

from dataclasses import dataclass, field

from .rules import VIA2_DRAWN, snap
from .tcl import Box, Layout

LINE = 0.4
LINE_STEP = 0.8
PIN_REACH = 1.0
BUS_GAP = 1.0
PART_GAP = 1.5
VIA2_MET2 = 0.37


class StackError(ValueError):
    pass


@dataclass
class Part:
    instance: str
    drawn: Layout
    nets: dict = field(default_factory=dict)   # pin of the part -> net of the stack
    inner: set = field(default_factory=set)    # pins of nets that stay inside the part


def left_pins(part):
    """(pin, box) of every met2 pin at the part's left edge; any other pin is refused."""
    pins = []
    for text, layer, box, *_ in part.drawn.labels:
        if layer != "m2" or box.x0 - part.drawn.boundary.x0 > PIN_REACH:
            raise StackError(f"{part.instance}: pin {text} is not on met2 at the left edge")
        pins.append((text, box))
    return pins


def assemble(layout, parts, order=None, x=0.0, y=0.0):
    """Places parts bottom up with their left edges at x, from y, and draws the bus to their left;
    returns the bus lines as {net: Box} and the parts' extent."""
    wanted = {}
    for part in parts:
        pins = dict(left_pins(part))
        missing = [pin for pin in part.nets if pin not in pins]
        if missing:
            raise StackError(f"{part.instance} has no pin {', '.join(missing)}")
        unjoined = [pin for pin in pins if pin not in part.nets and pin not in part.inner]
        if unjoined:
            raise StackError(f"{part.instance}: pin {', '.join(unjoined)} joins no net")
        for pin, net in part.nets.items():
            wanted.setdefault(net, []).append((part, pins[pin]))

    nets = order or sorted(wanted)
    unknown = [net for net in wanted if net not in nets]
    if unknown:
        raise StackError(f"no bus line for {', '.join(unknown)}")
    lines_x = {net: snap(x - BUS_GAP - LINE / 2 - slot * LINE_STEP) for slot, net in enumerate(nets)}

    # parts
    places = {}
    top = y
    width = 0.0
    for part in parts:
        box = part.drawn.boundary
        dx, dy = snap(x - box.x0), snap(top - box.y0)
        layout.place(part.drawn.name, part.instance, dx, dy)
        places[part.instance] = (dx, dy)
        top = snap(top + box.height + PART_GAP)
        width = max(width, box.width)
    extent = Box(x, y, snap(x + width), snap(top - PART_GAP))

    # pins out to their lines
    lines = {}
    for net in nets:
        line_x = lines_x[net]
        ys = []
        for part, pin in wanted.get(net, []):
            dx, dy = places[part.instance]
            pin = pin.moved(dx, dy)
            cy = snap(pin.cy)
            layout.paint("m2", Box(line_x - VIA2_DRAWN / 2, pin.y0, pin.x1, pin.y1))
            layout.paint("m2", Box.centred(line_x, cy, VIA2_DRAWN, VIA2_MET2))
            layout.paint("m3c", Box.centred(line_x, cy, VIA2_DRAWN, VIA2_DRAWN))
            ys.append(cy)
        if ys:
            lines[net] = layout.paint("m3", Box(line_x - LINE / 2, min(ys) - 0.3, line_x + LINE / 2, max(ys) + 0.3))
    return lines, extent
