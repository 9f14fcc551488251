"""The shielded bias route as a cell of its own, and the two cells of its coupling study."""

from ..layout import route
from ..layout.rules import RULE
from ..layout.tcl import Box, Layout
from ..netlist import Cell, Port

PORTS = [Port("vb", "inout"), Port("vss", "inout")]

# The sign-off route turns its corner, with its ends on the top and right sides. abut_bias_route
# joins it end to end with its mirror image in x, and both open ends stay on the top side, where
# the pins are. The legs are equal, so a join on the other leg is the same drawing transposed.
LEGS = (10.0, 10.0)

STUDY_LENGTH = 20.0


def describe():
    return Cell("bias_route", list(PORTS))


def end_labels(layout, sizes, top, nets):
    """Labels on the route's first end: the bias wire's met2, and for vss a met3 square of its own."""
    half, bias = sizes.half, sizes.bias
    layout.port(nets[0], "m2", Box(half - bias / 2, top - bias, half + bias / 2, top))
    if len(nets) > 1:
        square = layout.paint("m3", Box(0, top - RULE["m3.1"], RULE["m3.1"], top))
        layout.port(nets[1], "m3", square, "inout", "ground")


def layout(design):
    cell = describe()
    top = Layout("bias_route")
    sizes = route.sizes(design)
    top.boundary = route.shielded_route(top, "vb", LEGS[0], sizes, turn=LEGS[1])
    end_labels(top, sizes, top.boundary.y1, ["vb", "vss"])
    return cell, top


def coupling_cell(design, shielded):
    """A straight route with an aggressor met2 wire beside it, one gap out from the shield's edge;
    without the shield the bias wire is drawn alone and the aggressor stays where it was."""
    sizes = route.sizes(design)
    name = "coupling_shielded" if shielded else "coupling_bare"
    top = Layout(name)
    if shielded:
        route.shielded_route(top, "vb", STUDY_LENGTH, sizes)
    else:
        route.bias_wire(top, STUDY_LENGTH, sizes)
    aggressor = top.paint("m2", aggressor_box(sizes))
    top.boundary = Box(0, 0, aggressor.x1, STUDY_LENGTH)
    end_labels(top, sizes, STUDY_LENGTH, ["vb", "vss"] if shielded else ["vb"])
    top.port("aggressor", "m2", Box(aggressor.x0, STUDY_LENGTH - sizes.bias, aggressor.x1, STUDY_LENGTH))
    return top


def aggressor_box(sizes):
    x0 = 2 * sizes.half + sizes.gap
    return Box(x0, 0, x0 + sizes.bias, STUDY_LENGTH)


def aggressor_space(design):
    """Space from the bias wire's edge to the aggressor's, in um."""
    sizes = route.sizes(design)
    return aggressor_box(sizes).x0 - (sizes.half + sizes.bias / 2)
