"""Unit places and drain nets of the current-source array, read back from its GDS."""

import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

from .. import build
from .. import design as design_file
from ..blocks import cs_array, tiler
from .structure import LABELS, LAYERS, StructureError, flat, read_top, stack_extractor

DEFAULT_GDS_DIR = Path("build/gds")

# GDS property under which Magic writes an instance's name
INSTANCE_NAME = 61

# a place read back must equal the tiler's to within one database unit, 1 nm
PLACE_TOLERANCE_NM = 1

UNIT_NAME = re.compile(r"u_(k\d+|b\d+|spare)_q([0-3])_(\d+)$")
STACK = ("met1", "via", "met2", "via2", "met3")


class ArrayError(StructureError):
    """A GDS that cannot be read back as an array."""


def placed_units(layout, top, unit_cell):
    """Name and origin in nm, in top's coordinates, of every placement of unit_cell below top."""
    target = layout.cell(unit_cell)
    if target is None:
        raise ArrayError(f"{top.name} places no {unit_cell}")
    found = top.begin_instances_rec()
    found.targets = [target.cell_index()]
    units = []
    while not found.at_end():
        if found.inst_cell().cell_index() == target.cell_index():
            name = found.current_inst_element().inst().property(INSTANCE_NAME)
            origin = (found.trans() * found.inst_trans()).disp
            units.append((name, origin.x, origin.y))
        found.next()
    return units


def drain_nets(layout, top, points):
    """Texts of the top-level labels on the met1 to met3 net under each point (in nm, on met1)."""
    conductors = {name: flat(layout, top, LAYERS[name]) for name in STACK}
    extractor = stack_extractor(layout, top, conductors, STACK)
    texts = {}
    for name in ("met1", "met2", "met3"):
        index = layout.find_layer(*LABELS[name])
        texts[name] = db.Texts(top.shapes(index)) if index is not None else db.Texts()
        extractor.register(texts[name], f"{name}_label")
        extractor.connect(conductors[name], texts[name])
    extractor.extract_netlist()

    found = []
    for x, y in points:
        net = extractor.probe_net(conductors["met1"], db.DPoint(x * layout.dbu, y * layout.dbu))
        if net is None:
            found.append(None)
            continue
        names = set()
        for name, layer in texts.items():
            for text in extractor.texts_of_net(net, extractor.layer_index(layer), True).each():
                names.add(text.string)
        found.append(frozenset(names))
    return found


def label_counts(layout, top):
    counts = {}
    for name in ("met1", "met2", "met3"):
        index = layout.find_layer(*LABELS[name])
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                counts[shape.text_string] = counts.get(shape.text_string, 0) + 1
    return counts


def faults(gds_dir, design, seg, cell=cs_array.NAME):
    """What the array in gds_dir gets wrong against the tiler at seg: places, owners and drain ports."""
    try:
        layout, top = read_top(gds_dir, cell)
    except StructureError as error:
        raise ArrayError(str(error)) from None
    grid = cs_array.pitch(design)
    expected = {unit.name: unit for unit in tiler.placement(seg, grid.x, grid.y)}
    units = placed_units(layout, top, cs_array.UNIT)
    if not units:
        raise ArrayError(f"{path}: {cell} places no {cs_array.UNIT}")
    nameless = [f"({x / 1000:.3f}, {y / 1000:.3f})" for name, x, y in units if not isinstance(name, str)]
    if nameless:
        raise ArrayError(f"{path}: {len(nameless)} units carry no instance name, the first at {nameless[0]}")

    found = []
    names = [name for name, _, _ in units]
    found += [f"{name} is placed {names.count(name)} times" for name in sorted(set(names)) if names.count(name) > 1]
    found += [f"{name} is not placed" for name in sorted(set(expected) - set(names))]
    found += [f"{name} is no unit of SEG {seg}" for name in sorted(set(names) - set(expected))]

    # unit centres from the array's centre, which is the centre of all the units drawn
    pitch_nm = (round(grid.x * 1000), round(grid.y * 1000))
    centres = [(name, x + pitch_nm[0] / 2, y + pitch_nm[1] / 2) for name, x, y in units]
    middle = [(max(values) + min(values)) / 2 for values in zip(*[(x, y) for _, x, y in centres])]
    for name, x, y in centres:
        unit = expected.get(name)
        if unit is None:
            continue
        want = (round(unit.x * 1000), round(unit.y * 1000))
        got = (x - middle[0], y - middle[1])
        if max(abs(got[0] - want[0]), abs(got[1] - want[1])) > PLACE_TOLERANCE_NM:
            found.append(f"{name} is at ({got[0] / 1000:.3f}, {got[1] / 1000:.3f}) um, "
                         f"the tiler puts it at ({unit.x:.3f}, {unit.y:.3f}) um")

    # every drain is on the one net that carries its owner's port label
    counts = label_counts(layout, top)
    for net in cs_array.owners(seg):
        if counts.get(net, 0) != 1:
            found.append(f"the drain net {net} has {counts.get(net, 0)} port labels, not 1")
    probes = [(x + round(grid.drain_x * 1000), y + pitch_nm[1] // 2) for _, x, y in units]
    for (name, _, _), nets in zip(units, drain_nets(layout, top, probes)):
        match = UNIT_NAME.match(name)
        if match is None:
            continue
        owner = cs_array.net_of(match.group(1))
        if nets is None:
            found.append(f"{name} has no drain metal at its drain strip")
        elif nets != {owner}:
            labels = " ".join(sorted(nets)) or "no label"
            found.append(f"the drain of {name} is on the net of {labels}, not {owner}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m veegrid.checks.array",
        description="Hold the array's GDS to the tiler: unit places, owners, and one drain port a net.")
    parser.add_argument("--gds-dir", type=Path, default=DEFAULT_GDS_DIR)
    parser.add_argument("--design", default=str(design_file.DEFAULT_PATH))
    parser.add_argument("--seg", type=int, help="thermometer bits of the array (default: the sizing file's)")
    args = parser.parse_args(argv)
    try:
        design = design_file.load(args.design)
        seg = build.segmentation(design, args.seg)
        found = faults(args.gds_dir, design, seg)
    except (StructureError, design_file.DesignError, tiler.TilerError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for line in found:
        print(f"array faulty: {line}")
    if not found:
        print(f"ok: {cs_array.NAME}: {1 << tiler.BITS} units where the tiler puts them at SEG {seg}, "
              f"each drain on its owner's one port")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
