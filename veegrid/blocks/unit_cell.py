"""The cascoded unit current cell with its differential switch pair."""

from ..layout.row import draw_row
from ..netlist import NFET, Cell, Device, Port

PORTS = [
    Port("outp", "out"),
    Port("outn", "out"),
    Port("inp", "in"),
    Port("inn", "in"),
    Port("vb1", "in"),
    Port("vb2", "in"),
    Port("vss", "inout"),
]


def describe(design):
    size = design.values["unit_cell"]
    return Cell(
        "unit_cell",
        list(PORTS),
        [
            Device("M1", NFET, size["source_w_um"], size["source_l_um"], d="src", g="vb1", s="vss", b="vss"),
            Device("M2", NFET, size["cascode_w_um"], size["cascode_l_um"], d="tail", g="vb2", s="src", b="vss"),
            Device("M3", NFET, size["switch_w_um"], size["switch_l_um"], d="outp", g="inp", s="tail", b="vss"),
            Device("M4", NFET, size["switch_w_um"], size["switch_l_um"], d="outn", g="inn", s="tail", b="vss"),
        ],
    )


def layout(design, library=None):
    return draw_row(describe(design), ["M1", "M2", "M3", "M4"])
