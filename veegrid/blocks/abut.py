"""Abutment cells: a primitive placed against itself in every orientation that the blocks use."""

from ..layout.tcl import Box, Layout
from ..netlist import Cell, Instance, Port

# magic orientation, mirror in x, mirror in y, instance name suffix
ORIENTATIONS = [("0", False, False, "r0"), ("h", True, False, "mirror_x"), ("v", False, True, "mirror_y"),
                ("180", True, True, "r180")]


def instance_name(primitive, index):
    return f"{primitive}_{ORIENTATIONS[index][3]}"


def _transform(box, boundary, mirror_x, mirror_y, x, y):
    x0, x1 = (boundary.width - box.x1, boundary.width - box.x0) if mirror_x else (box.x0, box.x1)
    y0, y1 = (boundary.height - box.y1, boundary.height - box.y0) if mirror_y else (box.y0, box.y1)
    return Box(x0 + x, y0 + y, x1 + x, y1 + y)


def describe(primitive, shared=("vss",), copies=len(ORIENTATIONS)):
    ports = []
    instances = []
    for index in range(copies):
        pins = {}
        for port in primitive.ports:
            net = port.name if port.name in shared else f"{port.name}_{index}"
            pins[port.name] = net
            if port.name not in shared:
                ports.append(Port(net, port.direction))
        instances.append(Instance(instance_name(primitive.name, index), primitive.name, pins))
    ports += [port for port in primitive.ports if port.name in shared]
    return Cell(f"abut_{primitive.name}", ports, instances=instances)


def layout(primitive, primitive_layout, shared=("vss",), copies=len(ORIENTATIONS)):
    """2 x 2 tiles, edge to edge, so that every side meets a mirrored copy of itself; with two
    copies, the bottom row alone."""
    boundary = primitive_layout.boundary
    cell = Layout(f"abut_{primitive.name}")
    for index, (orientation, mirror_x, mirror_y, _) in enumerate(ORIENTATIONS[:copies]):
        x = boundary.width * (index % 2)
        y = boundary.height * (index // 2)
        cell.place(primitive.name, instance_name(primitive.name, index), x, y, orientation)
        for text, layer, box, direction, use in primitive_layout.labels:
            name = text if text in shared else f"{text}_{index}"
            if text in shared and index:
                continue
            # the label gets metal of its own, so that a hierarchical extraction names the net here
            placed = _transform(box, boundary, mirror_x, mirror_y, x, y)
            cell.paint(layer, placed)
            cell.port(name, layer, placed, direction, use)
    width, height = boundary.width, boundary.height
    cell.boundary = Box(0, 0, 2 * width, height * ((copies + 1) // 2))

    # ground rings meet only through the substrate, so join them across each seam in met1
    ring, band = primitive_layout.ring, primitive_layout.ring_band
    if ring is not None:
        for y in (ring.cy, 2 * height - ring.cy):
            cell.paint("m1", Box(ring.x1 - band, y - 0.5, 2 * width - ring.x1 + band, y + 0.5))
        for x in (ring.cx, 2 * width - ring.cx):
            cell.paint("m1", Box(x - 0.5, ring.y1 - band, x + 0.5, 2 * height - ring.y1 + band))
    return cell
