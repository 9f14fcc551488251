"""The cap_mim_m3_1 decoupler from a bias net to vss, as one tile of the bias decoupling."""

from ..layout.capacitor import mim
from ..layout.rules import RULE, snap
from ..layout.tcl import Box, Layout
from ..netlist import Cell, Passive, Port

MIM = "sky130_fd_pr__cap_mim_m3_1"
PORTS = [Port("vb", "inout"), Port("vss", "inout")]

# capm sits this far inside the tile, so that tiles abutted in any orientation keep capm.2a
MARGIN = snap(max(RULE["capm.2a"] / 2, RULE["capm.3"]))


def describe(design):
    size = design.values["bias_decap"]
    # the top plate (c0) is on the bias net, so the met3 bottom plate and its substrate load sit on vss
    capacitor = Passive("C1", MIM, (("c0", "vb"), ("c1", "vss")), (("W", size["cap_w_um"]), ("L", size["cap_l_um"])))
    return Cell("bias_decap", list(PORTS), passives=[capacitor])


def layout(design):
    size = design.values["bias_decap"]
    w, l = size["cap_w_um"], size["cap_l_um"]
    tile = Layout("bias_decap")
    boundary = Box(0, 0, w + 2 * MARGIN, l + 2 * MARGIN)

    # the bottom plate fills the tile, so abutted tiles share one vss plate
    tile.paint("m3", boundary)
    top = mim(tile, MARGIN, MARGIN, w, l)

    tile.port("vb", "m4", top, "inout", "signal")
    tile.port("vss", "m3", Box(0, 0, boundary.x1, MARGIN), "inout", "ground")
    tile.boundary = boundary
    return tile
