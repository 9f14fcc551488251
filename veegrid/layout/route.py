"""The shielded bias route: a met2 wire between vss met2 side wires, over vss met1 and under vss met3."""

from dataclasses import dataclass

from .rules import RULE, VIA1_DRAWN, VIA2_DRAWN, snap
from .tcl import Box

# side wire vias alternate via1 and via2 at this pitch, starting this far from each end of a wire
VIA_PITCH = 0.5
VIA_MARGIN = 0.5


@dataclass(frozen=True)
class Sizes:
    bias: float   # width of the bias wire
    gap: float    # met2 space from the bias wire to each side wire
    side: float   # width of each side wire

    def __post_init__(self):
        if self.bias < RULE["m2.1"] or self.gap < RULE["m2.2"]:
            raise ValueError(f"bias wire {self.bias} um or gap {self.gap} um is below m2.1 or m2.2")
        # the met3 plate ends flush with the outer side wire, so the wire holds the via2 and its met3 enclosure
        if self.side < VIA2_DRAWN + 2 * (RULE["m3.4"] - RULE["via2.4"]):
            raise ValueError(f"side wire {self.side} um cannot hold a via2 inside the met3 plate's edge")

    @property
    def half(self):
        """Half the width of the route, shield included."""
        return snap(self.bias / 2 + self.gap + self.side)


def sizes(design):
    values = design.values["bias_route"]
    return Sizes(values["bias_width_um"], values["gap_um"], values["side_width_um"])


def outline(length, sizes, turn=None):
    """Extent of a route that leaves its first end downwards and, when it turns, goes right after
    the corner; the first end is at the top and the last at the bottom or the right."""
    if length < 2 * sizes.half or (turn is not None and turn < 2 * sizes.half):
        raise ValueError(f"a leg shorter than the route's width ({2 * sizes.half} um) leaves no straight run")
    if turn is None:
        return Box(0, 0, 2 * sizes.half, length)
    return Box(0, 0, sizes.half + turn, sizes.half + length)


def band(length, sizes, turn, low, high):
    """Boxes of the strip from low to high um off the centre line, positive to the left of travel.
    At a left turn the two legs of a strip meet in its own corner square."""
    half = sizes.half
    if turn is None:
        return [Box(half + low, 0, half + high, length)]
    return [Box(half + low, half + low, half + high, half + length),
            Box(half + low, half + low, half + turn, half + high)]


def bias_wire(layout, length, sizes, turn=None):
    for box in band(length, sizes, turn, -sizes.bias / 2, sizes.bias / 2):
        layout.paint("m2", box)


def shield(layout, length, sizes, turn=None):
    half, inner = sizes.half, sizes.bias / 2 + sizes.gap
    for box in band(length, sizes, turn, -half, half):
        layout.paint("m1", box)
        layout.paint("m3", box)
    sides = band(length, sizes, turn, -half, -inner) + band(length, sizes, turn, inner, half)
    for box in sides:
        layout.paint("m2", box)

    # vias
    for box in sides:
        for index, (cx, cy) in enumerate(along(box)):
            if index % 2:
                layout.paint("m3c", Box.centred(cx, cy, VIA2_DRAWN, VIA2_DRAWN))
            else:
                layout.paint("m2c", Box.centred(cx, cy, VIA1_DRAWN, VIA1_DRAWN))


def along(box):
    """Via centres on the middle line of a wire, VIA_MARGIN in from both of its ends."""
    vertical = box.height > box.width
    start, end = (box.y0, box.y1) if vertical else (box.x0, box.x1)
    count = int((end - start - 2 * VIA_MARGIN) / VIA_PITCH + 1e-6) + 1
    places = [snap(start + VIA_MARGIN + index * VIA_PITCH) for index in range(max(count, 0))]
    return [(box.cx, place) if vertical else (place, box.cy) for place in places]


def shielded_route(layout, net, length, sizes, turn=None):
    """Draws net's route with its shield and returns the route's outline."""
    extent = outline(length, sizes, turn)
    layout.shields.append(net)
    bias_wire(layout, length, sizes, turn)
    shield(layout, length, sizes, turn)
    return extent
