"""Common-centroid bias mirror: Vb1 from 8 units at 80 uA, and the cascode bias Vb2."""

from ..layout.guard import enclose
from ..layout.row import draw_row
from ..netlist import NFET, Cell, Device, Port

PORTS = [Port("vb1", "inout"), Port("vb2", "inout"), Port("vss", "inout")]
MIRROR_UNITS = 8


def centroid_order(groups):
    """One row in which every group is symmetric about the centre.

    groups maps a name to a unit count. Pairs of each group are dealt out from the centre in
    turn, and the odd units of all groups sit in the middle.
    """
    half = []
    remaining = {name: count // 2 for name, count in groups.items()}
    while any(remaining.values()):
        for name in groups:
            if remaining[name]:
                half.append(name)
                remaining[name] -= 1
    middle = [name for name, count in groups.items() if count % 2]
    return list(reversed(half)) + middle + half


def describe(design, dummies=1):
    size = design.values["unit_cell"]
    unit = dict(model=NFET, w=size["source_w_um"], l=size["source_l_um"])
    groups = {"A": MIRROR_UNITS, "B": 1, "C": 1}
    devices = []
    counters = {}
    order = ["D"] * dummies + centroid_order(groups) + ["D"] * dummies
    for group in order:
        index = counters.get(group, 0)
        counters[group] = index + 1
        name = f"M{group}{index}"
        if group == "A":
            devices.append(Device(name, d="vb1", g="vb1", s="vss", b="vss", **unit))
        elif group == "B":
            devices.append(Device(name, d="mid", g="mid", s="vss", b="vss", **unit))
        elif group == "C":
            devices.append(Device(name, d="vb2", g="vb2", s="mid", b="vss", **unit))
        else:
            devices.append(Device(name, d="vss", g="vss", s="vss", b="vss", **unit))
    return Cell("cc_mirror", list(PORTS), devices)


def layout(design):
    cell = describe(design)
    core = draw_row(cell, [device.name for device in cell.devices], ring=False, name="cc_mirror_core")
    return cell, core, enclose(cell, core)
