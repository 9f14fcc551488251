"""Guard ring check on the GDS written by Magic."""

import argparse
import sys
import tomllib
from pathlib import Path

import klayout.db as db

DEFAULT_CONFIG = Path("design/structure.toml")
DEFAULT_GDS_DIR = Path("build/gds")

RING_KEYS = ("cell", "instance", "net")

# sky130A stream layers (layer, datatype)
LAYERS = {
    "tap": (65, 44),
    "psdm": (94, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}
STACK = ("li", "mcon", "met1", "via", "met2", "via2", "met3")

# Magic keeps the instance name in this GDS property of the reference
INSTANCE_NAME = 61

GDS_HEADER = b"\x00\x06\x00\x02"


class StructureError(Exception):
    """A configuration or GDS input that cannot be checked."""


def load_config(path):
    path = Path(path)
    if not path.is_file():
        raise StructureError(f"no configuration at {path}")
    try:
        with path.open("rb") as stream:
            config = tomllib.load(stream)
    except OSError as error:
        raise StructureError(f"cannot read configuration {path} ({error})") from error
    except ValueError as error:
        raise StructureError(f"configuration {path} is not valid TOML ({error})") from error

    for key in config:
        if key != "ring":
            raise StructureError(f"configuration {path} has unknown key '{key}'")
    rings = config.get("ring", [])
    if not isinstance(rings, list) or not all(isinstance(ring, dict) for ring in rings):
        raise StructureError(f"configuration {path}: 'ring' must be an array of tables ([[ring]])")
    if not rings:
        raise StructureError(f"configuration {path} has no [[ring]] entry")

    for number, ring in enumerate(rings, 1):
        where = f"configuration {path}, ring {number}"
        for key in ring:
            if key not in RING_KEYS:
                raise StructureError(f"{where}: unknown key '{key}'")
        for key in RING_KEYS:
            if key not in ring:
                raise StructureError(f"{where}: missing key '{key}'")
            if not isinstance(ring[key], str) or not ring[key]:
                raise StructureError(f"{where}: '{key}' must be a non-empty string")
    return rings


def read_gds(gds_dir, cell):
    path = Path(gds_dir) / f"{cell}.gds"
    if not path.is_file():
        raise StructureError(f"no GDS for cell {cell} at {path}")

    # klayout guesses the format from the content, so a garbled file could
    # be taken for another format. The GDS header record is required first.
    try:
        with path.open("rb") as stream:
            header = stream.read(len(GDS_HEADER))
        if header != GDS_HEADER:
            raise StructureError(f"cannot read GDS {path} (not a GDS stream)")
        layout = db.Layout()
        layout.read(str(path))
    except (OSError, RuntimeError) as error:
        raise StructureError(f"cannot read GDS {path} ({error})") from error
    return layout, path


def instance_box(top, instance):
    found = [inst for inst in top.each_inst() if inst.property(INSTANCE_NAME) == instance]
    if not found:
        raise StructureError(f"cell {top.name} has no instance named {instance}")
    if len(found) > 1:
        raise StructureError(f"cell {top.name} has {len(found)} instances named {instance}")
    box = found[0].bbox()
    if box.empty():
        raise StructureError(f"instance {instance} in cell {top.name} is empty")
    return box, found[0].cell_index


def flat(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def flat_outside(layout, top, layer, inside_cell):
    """The layer flattened without the instance's own cell, for the plate test."""
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    shapes = top.begin_shapes_rec(index)
    shapes.unselect_cells([inside_cell])
    return db.Region(shapes)


def flat_texts(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Texts()
    return db.Texts(top.begin_shapes_rec(index))


def rings_around(region, box, around=None):
    """Polygons of the region that hold the box wholly inside one of their holes.

    around is the same layer without the instance's own shapes; where it covers the whole box
    the shape is a plate, not a ring.
    """
    # cut the box out first, so the instance's own shapes and straps from the
    # ring into the instance do not fill the hole. kissing corners are kept
    # apart (min coherence) and never close a ring.
    inside = db.Region(box)
    # a plate over the whole instance would leave a hole once the box is cut out, so it
    # is refused here as no ring at all
    if around is not None and (inside - around).is_empty():
        return []
    cut = (region - inside).merged(True, 0)
    rings = []
    for polygon in cut.each():
        for hole in range(polygon.holes()):
            opening = db.Region(db.Polygon(list(polygon.each_point_hole(hole))))
            if (inside - opening).is_empty():
                rings.append(db.Region(polygon))
                break
    return rings


def label_nets(layout, top, conductors, net):
    """Met1 shapes of every net that carries the label."""
    extractor = db.LayoutToNetlist(top.name, layout.dbu)
    for name in STACK:
        extractor.register(conductors[name], name)
        extractor.connect(conductors[name])
    for lower, upper in zip(STACK, STACK[1:]):
        extractor.connect(conductors[lower], conductors[upper])
    labels = {}
    for name, layer in LABELS.items():
        labels[name] = flat_texts(layout, top, layer)
        extractor.register(labels[name], f"{name}_label")
        extractor.connect(conductors[name], labels[name])
    extractor.extract_netlist()

    metal = db.Region()
    circuit = extractor.netlist().circuit_by_name(top.name)
    if circuit is None:
        return metal
    for candidate in circuit.each_net():
        names = set()
        for texts in labels.values():
            found = extractor.texts_of_net(candidate, extractor.layer_index(texts), True)
            names.update(text.string for text in found.each())
        if net in names:
            metal += extractor.shapes_of_net(candidate, conductors["met1"], True)
    return metal


def ring_fault(layout, top, box, instance, net, inside_cell):
    shapes = {name: flat(layout, top, layer) for name, layer in LAYERS.items()}
    around = {name: flat_outside(layout, top, LAYERS[name], inside_cell) for name in ("tap", "psdm", "li", "met1")}

    # p-tap ring with licon
    ptap = shapes["tap"] & shapes["psdm"]
    tap_rings = rings_around(ptap, box, around["tap"] & around["psdm"])
    if not tap_rings:
        return f"no closed p-tap ring around {instance}"
    if all(shapes["licon"].inside(ring).is_empty() for ring in tap_rings):
        return f"p-tap ring around {instance} has no licon"

    # li ring
    if not rings_around(shapes["li"], box, around["li"]):
        return f"no closed li ring around {instance}"

    # met1 ring with mcon
    met1_rings = rings_around(shapes["met1"], box, around["met1"])
    if not met1_rings:
        return f"no closed met1 ring around {instance}"
    met1_rings = [ring for ring in met1_rings if not shapes["mcon"].inside(ring).is_empty()]
    if not met1_rings:
        return f"met1 ring around {instance} has no mcon"

    # tie to the net
    tied = label_nets(layout, top, shapes, net)
    if all((ring & tied).is_empty() for ring in met1_rings):
        return f"met1 ring around {instance} is not on net {net}"
    return None


def check(config_path, gds_dir):
    results = []
    for ring in load_config(config_path):
        cell, instance, net = ring["cell"], ring["instance"], ring["net"]
        layout, path = read_gds(gds_dir, cell)
        top = layout.cell(cell)
        if top is None:
            raise StructureError(f"{path} has no cell named {cell}")
        box, inside_cell = instance_box(top, instance)

        fault = ring_fault(layout, top, box, instance, net, inside_cell)
        if fault is None:
            results.append((cell, True, f"ok: {cell}: guard ring around {instance} tied to {net}"))
        else:
            results.append((cell, False, f"guard ring missing: {cell}: {fault}"))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m veegrid.checks.structure",
        description="Require a closed p-tap guard ring, tied to its net, around named instances.",
    )
    parser.add_argument("--config", type=Path, default=DEFAULT_CONFIG)
    parser.add_argument("--gds-dir", type=Path, default=DEFAULT_GDS_DIR)
    args = parser.parse_args(argv)

    try:
        results = check(args.config, args.gds_dir)
    except StructureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    for _, _, message in results:
        print(message)
    return 0 if results and all(ok for _, ok, _ in results) else 1


if __name__ == "__main__":
    sys.exit(main())
