"""Guard ring check on the GDS written by Magic."""

import argparse
import sys
import tomllib
from pathlib import Path

import klayout.db as db

DEFAULT_CONFIG = Path("design/structure.toml")
DEFAULT_GDS_DIR = Path("build/gds")

REQUIRED_KEYS = ("cell", "net", "rings")
OPTIONAL_KEYS = ("core",)

# largest distance, |dx| + |dy| in um, from any point of the ring's tap to a licon, and from
# any point of the ring's li to an mcon
CONTACT_REACH = 1.0

# sky130A stream layers (layer, datatype)
LAYERS = {
    "nwell": (64, 20),
    "dnwell": (64, 18),
    "diff": (65, 20),
    "tap": (65, 44),
    "psdm": (94, 20),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "via4": (71, 44),
    "met5": (72, 20),
    "capm": (89, 44),
    "cap2m": (97, 44),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}
PINS = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16), "met5": (72, 16)}
STACK = ("li", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4", "via4", "met5")
DEVICE_LAYERS = ("diff", "poly", "capm", "cap2m")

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

    seen = set()
    for number, ring in enumerate(rings, 1):
        where = f"configuration {path}, ring {number}"
        for key in ring:
            if key not in REQUIRED_KEYS + OPTIONAL_KEYS:
                raise StructureError(f"{where}: unknown key '{key}'")
        for key in REQUIRED_KEYS + OPTIONAL_KEYS:
            if key not in ring:
                if key in REQUIRED_KEYS:
                    raise StructureError(f"{where}: missing key '{key}'")
                continue
            if key == "rings":
                count = ring[key]
                if isinstance(count, bool) or not isinstance(count, int) or count < 1:
                    raise StructureError(f"{where}: 'rings' must be a whole number of at least 1")
            elif not isinstance(ring[key], str) or not ring[key]:
                raise StructureError(f"{where}: '{key}' must be a non-empty string")
        if ring["cell"] in seen:
            raise StructureError(f"{where}: cell {ring['cell']} is listed twice")
        seen.add(ring["cell"])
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


def core_boxes(layout, top, core):
    """The box of every placement of the core cell anywhere below top, in top's coordinates."""
    target = layout.cell(core)
    if target is None:
        return []
    boxes = []
    found = top.begin_instances_rec()
    found.targets = [target.cell_index()]
    while not found.at_end():
        if found.inst_cell().cell_index() == target.cell_index():
            box = target.bbox().transformed(found.trans() * found.inst_trans())
            if not box.empty():
                boxes.append(box)
        found.next()
    return boxes


def flat(layout, top, layer, skip=None):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    shapes = top.begin_shapes_rec(index)
    if skip is not None:
        shapes.unselect_cells([skip])
    return db.Region(shapes)


def where(region):
    box = region.bbox()
    return f"({box.center().x / 1000:.3f}, {box.center().y / 1000:.3f}) um"


def holes_of(polygon):
    return [db.Region(db.Polygon(list(polygon.each_point_hole(hole)))) for hole in range(polygon.holes())]


def closed_around(region, opening):
    """The polygon of region that, with the opening cut out, runs all the way round it, or None."""
    cut = (region - opening).merged(True, 0)
    for polygon in cut.each():
        for hole in holes_of(polygon):
            if (opening - hole).is_empty():
                return db.Region(polygon)
    return None


def find_rings(ptap, cores, plate):
    """Closed p-tap rings as (ring, opening) pairs.

    With cores given, the core boxes are cut out first, so the core's own taps and straps do not
    fill an opening, and a ring is a polygon that holds a core box in one of its holes. Kissing
    corners are kept apart (min coherence) and never close a ring.
    """
    if not cores:
        rings = []
        for polygon in ptap.merged(True, 0).each():
            for hole in holes_of(polygon):
                rings.append((db.Region(polygon), hole))
        return rings, []

    inside = db.Region()
    for box in cores:
        inside.insert(box)
    cut = (ptap - inside).merged(True, 0)
    rings, bare = [], []
    for box in cores:
        target = db.Region(box)
        # a plate over the whole core leaves a hole once the box is cut out, and is no ring
        found = None
        if not (target - plate).is_empty():
            for polygon in cut.each():
                for hole in holes_of(polygon):
                    if (target - hole).is_empty():
                        found = (db.Region(polygon), hole)
                        break
                if found:
                    break
        if found is None:
            bare.append(box)
        elif not any((found[1] ^ opening).is_empty() for _, opening in rings):
            rings.append(found)
    return rings, bare


def pin_texts(layout, top, net):
    """Top-level labels of net that sit on a pin shape, by conductor."""
    found = {}
    for name, label_layer in LABELS.items():
        texts = db.Texts()
        label_index = layout.find_layer(*label_layer)
        pin_index = layout.find_layer(*PINS[name])
        if label_index is not None and pin_index is not None:
            pins = db.Region(top.shapes(pin_index))
            for shape in top.shapes(label_index).each():
                if not shape.is_text() or shape.text_string != net:
                    continue
                point = shape.text_pos
                if pins.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).count():
                    texts.insert(shape.text)
        found[name] = texts
    return found


def pin_nets(layout, top, conductors, net):
    """Met1 of each separate net that carries a pin of net, one region a net."""
    extractor = db.LayoutToNetlist(top.name, layout.dbu)
    for name in STACK:
        extractor.register(conductors[name], name)
        extractor.connect(conductors[name])
    for lower, upper in zip(STACK, STACK[1:]):
        extractor.connect(conductors[lower], conductors[upper])
    pins = pin_texts(layout, top, net)
    for name, texts in pins.items():
        extractor.register(texts, f"{name}_pin")
        extractor.connect(conductors[name], texts)
    extractor.extract_netlist()

    nets = []
    circuit = extractor.netlist().circuit_by_name(top.name)
    if circuit is None:
        return nets, sum(texts.count() for texts in pins.values())
    for candidate in circuit.each_net():
        if any(extractor.texts_of_net(candidate, extractor.layer_index(texts), True).count()
               for texts in pins.values()):
            nets.append(extractor.shapes_of_net(candidate, conductors["met1"], True))
    return nets, sum(texts.count() for texts in pins.values())


def reach_fault(band, contacts, reach, what):
    """Text when some point of band lies farther than reach (|dx| + |dy|, in dbu) from contacts."""
    if contacts.is_empty():
        return f"has no {what}"
    far = band - contacts.sized(reach, reach, 0)
    if not far.is_empty():
        return f"has a point more than {CONTACT_REACH:g} um from {what} at {where(far)}"
    return None


def ring_faults(shapes, ring, opening, around, net, tied, reach):
    """Faults of one closed p-tap ring, each as text."""
    faults = []
    well = (shapes["nwell"] + shapes["dnwell"]) & ring
    if not well.is_empty():
        faults.append(f"p-tap ring {around} lies in n-well at {where(well)}, so it ties no substrate")

    fault = reach_fault(ring, shapes["licon"] & ring, reach, "licon")
    if fault:
        faults.append(f"p-tap ring {around} {fault}")

    if closed_around(shapes["li"], opening) is None:
        faults.append(f"no closed li ring {around}")
    else:
        band = shapes["li"] & ring
        fault = reach_fault(band, shapes["mcon"] & band, reach, "mcon")
        if fault:
            faults.append(f"li ring {around} {fault}")

    metal = closed_around(shapes["met1"], opening)
    if metal is None:
        faults.append(f"no closed met1 ring {around}")
    elif tied is not None and (tied & metal).is_empty():
        faults.append(f"met1 ring {around} has no metal path to the {net} pin")
    return faults


def cell_faults(layout, top, entry):
    cell, net, count, core = entry["cell"], entry["net"], entry["rings"], entry.get("core")
    shapes = {name: flat(layout, top, layer) for name, layer in LAYERS.items()}
    ptap = shapes["tap"] & shapes["psdm"]

    cores, plate = [], None
    if core is not None:
        cores = core_boxes(layout, top, core)
        if not cores:
            raise StructureError(f"cell {cell} places no {core}")
        skip = layout.cell(core).cell_index()
        plate = flat(layout, top, LAYERS["tap"], skip) & flat(layout, top, LAYERS["psdm"], skip)

    rings, bare = find_rings(ptap, cores, plate)
    missing = [f"no closed p-tap ring around {core} at {where(db.Region(box))}" for box in bare]
    if len(rings) < count:
        missing.append(f"{len(rings)} closed p-tap rings, {count} listed")
    faulty = []
    if len(rings) > count:
        faulty.append(f"{len(rings)} closed p-tap rings, {count} listed")

    # tie: every pin of the net on one drawn net, and each ring's met1 on it
    nets, pins = pin_nets(layout, top, shapes, net)
    tied = None
    if not pins:
        faulty.append(f"no pin labelled {net}")
    elif len(nets) > 1:
        faulty.append(f"the {pins} pins labelled {net} are on {len(nets)} separate nets")
    else:
        tied = nets[0] if nets else db.Region()

    openings = db.Region()
    for ring, opening in rings:
        openings += opening
        around = f"around {core}" if core else "at " + where(opening)
        faulty += ring_faults(shapes, ring, opening, around, net, tied, round(CONTACT_REACH / layout.dbu))

    # every device of the cell inside a ring
    devices = db.Region()
    for name in DEVICE_LAYERS:
        devices += shapes[name]
    outside = devices - openings
    if not outside.is_empty():
        faulty.append(f"device layers outside every guard ring at {where(outside)}")

    return ([f"guard ring missing: {cell}: {text}" for text in missing]
            + [f"guard ring faulty: {cell}: {text}" for text in faulty])


def check(config_path, gds_dir, cells=None):
    entries = load_config(config_path)
    if cells:
        listed = {entry["cell"]: entry for entry in entries}
        unknown = [name for name in cells if name not in listed]
        if unknown:
            raise StructureError(f"configuration {config_path} lists no cell {', '.join(unknown)}")
        entries = [listed[name] for name in cells]

    results = []
    for entry in entries:
        cell = entry["cell"]
        layout, path = read_gds(gds_dir, cell)
        top = layout.cell(cell)
        if top is None:
            raise StructureError(f"{path} has no cell named {cell}")
        faults = cell_faults(layout, top, entry)
        if faults:
            results += [(cell, False, text) for text in faults]
        else:
            rings = "guard ring" if entry["rings"] == 1 else f"{entry['rings']} guard rings"
            around = f" around {entry['core']}" if "core" in entry else ""
            results.append((cell, True, f"ok: {cell}: {rings}{around} tied to {entry['net']}"))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m veegrid.checks.structure",
        description="Require closed, contacted p-tap guard rings, tied to their net, round every device.",
    )
    parser.add_argument("cells", nargs="*", help="cells to check (default: every listed cell)")
    parser.add_argument("--config", type=Path, default=DEFAULT_CONFIG)
    parser.add_argument("--gds-dir", type=Path, default=DEFAULT_GDS_DIR)
    args = parser.parse_args(argv)

    try:
        results = check(args.config, args.gds_dir, args.cells)
    except StructureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    for _, _, message in results:
        print(message)
    return 0 if results and all(ok for _, ok, _ in results) else 1


if __name__ == "__main__":
    sys.exit(main())
