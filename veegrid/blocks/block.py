"""A block drawn from its description: its nfets in one row and its pfets in another, stacked with
the cells it places, joined by a bus of met3 lines at the left and closed in a guard ring."""

from ..layout.guard import guard_ring
from ..layout.row import CELL_MARGIN, RING_CLEARANCE, RING_WIDTH, _via, draw_row
from ..layout.rules import snap
from ..layout.stack import LINE, Part, assemble
from ..layout.tcl import Box, Layout
from ..netlist import NFET, PFET, Cell, Port

GROUND = "vss"
PORT_LENGTH = 0.4


def external_nets(cell, groups):
    """Nets that more than one group of the block uses, and the block's ports."""
    seen = {}
    for index, nets in enumerate(groups):
        for net in nets:
            seen.setdefault(net, set()).add(index)
    return {net for net, users in seen.items() if len(users) > 1} | set(cell.port_names())


def rows(cell, supply, order=None):
    """The block's nfets and pfets as two row cells; order gives the devices' order in each row."""
    groups = [[device for device in cell.devices if device.model == model] for model in (NFET, PFET)]
    other = [device.name for device in cell.devices if device.model not in (NFET, PFET)]
    if other:
        raise ValueError(f"{cell.name}: no row draws {', '.join(other)}")
    nets = [{net for device in group for net in (device.d, device.g, device.s)} for group in groups]
    instance_nets = [set(instance.pins.values()) for instance in cell.instances]
    shared = external_nets(cell, nets + instance_nets)
    found = []
    for suffix, group, own, ground in (("nrow", groups[0], nets[0], GROUND), ("prow", groups[1], nets[1], supply)):
        if not group:
            continue
        ports = [Port(net, "inout") for net in sorted(own | {ground}) if net in shared or net == ground]
        row = Cell(f"{cell.name}_{suffix}", ports, list(group))
        names = [device.name for device in group]
        wanted = [name for name in (order or []) if name in names]
        found.append((row, draw_row(row, wanted + [name for name in names if name not in wanted], ground=ground)))
    return found


def layout(cell, layouts, supply, order=None):
    """The block's top cell and the row layouts it places; layouts holds the drawn cells that its
    instances place."""
    drawn_rows = rows(cell, supply, order)
    parts = [Part(instance.name, layouts[instance.cell], dict(instance.pins)) for instance in cell.instances]
    for row, drawn in drawn_rows:
        parts.append(Part(f"X{row.name.removeprefix(cell.name + '_')}", drawn,
                          {port.name: port.name for port in row.ports}))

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

    # ports: each port's line runs up over the ring to the top edge
    ceiling = snap(outer.y1 + CELL_MARGIN)
    for port in cell.ports:
        line = lines.get(port.name)
        if line is None:
            raise ValueError(f"{cell.name}: port {port.name} reaches no part")
        top.paint("m3", Box(line.x0, line.y0, line.x1, ceiling))
        label = Box(line.x0, ceiling - PORT_LENGTH, line.x1, ceiling)
        use = {"vss": "ground", "vdda": "power", "vddd": "power"}.get(port.name, "signal")
        top.paint("m3", label)
        top.port(port.name, "m3", label, port.direction, use)

    top.boundary = Box(outer.x0 - CELL_MARGIN, outer.y0 - CELL_MARGIN, outer.x1 + CELL_MARGIN, ceiling)
    top.translate(-top.boundary.x0, -top.boundary.y0)
    return top, [drawn for _, drawn in drawn_rows]
