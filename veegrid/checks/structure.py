"""Guard ring and bias shield check on the GDS written by Magic."""

import argparse
import sys
import tomllib
from pathlib import Path

import klayout.db as db

DEFAULT_CONFIG = Path("design/structure.toml")
DEFAULT_GDS_DIR = Path("build/gds")

# required and optional keys of each table; seg lists the segmentations at which a cell exists,
# and an entry without it stands at every one
TABLES = {
    "ring": (("cell", "net", "rings"), ("core", "seg", "inner")),
    "shield": (("cell", "net", "ground"), ("core", "seg")),
}
SEGMENTATIONS = (4, 5, 6, 7)

# largest distance, |dx| + |dy| in um, from any point of the ring's tap to a licon, and from
# any point of the ring's li to an mcon
CONTACT_REACH = 1.0

# largest met2 space from a shielded wire to its side wires, and how far the met1 below and the
# met3 above must reach past each edge of the wire, in um
SIDE_GAP = 0.4
PLATE_REACH = 0.54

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
    """The [[ring]] and [[shield]] entries of the configuration, as {"ring": [...], "shield": [...]}."""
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
        if key not in TABLES:
            raise StructureError(f"configuration {path} has unknown key '{key}'")
    found = {}
    for table in TABLES:
        entries = config.get(table, [])
        if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
            raise StructureError(f"configuration {path}: '{table}' must be an array of tables ([[{table}]])")
        found[table] = entries
    if not any(found.values()):
        raise StructureError(f"configuration {path} has no [[ring]] or [[shield]] entry")

    for table, entries in found.items():
        required, optional = TABLES[table]
        seen = {}
        for number, entry in enumerate(entries, 1):
            where = f"configuration {path}, {table} {number}"
            for key in entry:
                if key not in required + optional:
                    raise StructureError(f"{where}: unknown key '{key}'")
            for key in required + optional:
                if key not in entry:
                    if key in required:
                        raise StructureError(f"{where}: missing key '{key}'")
                    continue
                if key == "rings":
                    count = entry[key]
                    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
                        raise StructureError(f"{where}: 'rings' must be a whole number of at least 1")
                elif key == "core" and table == "shield" and isinstance(entry[key], list):
                    if not entry[key] or not all(isinstance(core, str) and core for core in entry[key]):
                        raise StructureError(f"{where}: 'core' must be a name or a list of names")
                elif key == "seg":
                    segs = entry[key]
                    if (not isinstance(segs, list) or not segs
                            or not all(type(seg) is int and seg in SEGMENTATIONS for seg in segs)):
                        raise StructureError(f"{where}: 'seg' must be a list of segmentations out of "
                                             f"{', '.join(map(str, SEGMENTATIONS))}")
                elif not isinstance(entry[key], str) or not entry[key]:
                    raise StructureError(f"{where}: '{key}' must be a non-empty string")
            # a cell may be listed once for each segmentation
            name = entry["cell"] if table == "ring" else (entry["cell"], entry["net"])
            segs = set(entry.get("seg", SEGMENTATIONS))
            if segs & seen.get(name, set()):
                twice = f"cell {entry['cell']}" if table == "ring" else f"net {entry['net']} of cell {entry['cell']}"
                raise StructureError(f"{where}: {twice} is listed twice")
            seen[name] = seen.get(name, set()) | segs
    return found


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


def read_top(gds_dir, cell):
    """The layout of gds_dir/cell.gds and its cell of that name."""
    layout, path = read_gds(gds_dir, cell)
    top = layout.cell(cell)
    if top is None:
        raise StructureError(f"{path} has no cell named {cell}")
    return layout, top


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


def span(box, dbu):
    return f"from ({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to ({box.right * dbu:.3f}, {box.top * dbu:.3f}) um"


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


def stack_extractor(layout, top, conductors, stack=STACK):
    """A netlist extractor of top with each layer of stack joined to the next."""
    extractor = db.LayoutToNetlist(top.name, layout.dbu)
    for name in stack:
        extractor.register(conductors[name], name)
        extractor.connect(conductors[name])
    for lower, upper in zip(stack, stack[1:]):
        extractor.connect(conductors[lower], conductors[upper])
    return extractor


def labelled_nets(layout, top, conductors, names):
    """The drawn nets that carry a top-level pin of each name, and how many such pins there are.

    Returns the extractor, for the shapes of each net, and {name: (nets, pins)}.
    """
    extractor = stack_extractor(layout, top, conductors)
    pins = {}
    for index, text in enumerate(names):
        pins[text] = pin_texts(layout, top, text)
        for name, texts in pins[text].items():
            extractor.register(texts, f"{name}_pin_{index}")
            extractor.connect(conductors[name], texts)
    extractor.extract_netlist()

    circuit = extractor.netlist().circuit_by_name(top.name)
    found = {}
    for text in names:
        nets = []
        if circuit is not None:
            for candidate in circuit.each_net():
                if any(extractor.texts_of_net(candidate, extractor.layer_index(texts), True).count()
                       for texts in pins[text].values()):
                    nets.append(candidate)
        found[text] = (nets, sum(texts.count() for texts in pins[text].values()))
    return extractor, found


def pin_nets(layout, top, conductors, net):
    """Met1 of each separate net that carries a pin of net, one region a net."""
    extractor, found = labelled_nets(layout, top, conductors, [net])
    nets, pins = found[net]
    return [extractor.shapes_of_net(candidate, conductors["met1"], True) for candidate in nets], pins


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

    # an inner cell's own taps belong to kit devices (a PNP's collector), not to rings of ours
    inner = entry.get("inner")
    if inner is not None:
        if layout.cell(inner) is None or not core_boxes(layout, top, inner):
            raise StructureError(f"cell {cell} places no {inner}")
        skip = layout.cell(inner).cell_index()
        ptap = flat(layout, top, LAYERS["tap"], skip) & flat(layout, top, LAYERS["psdm"], skip)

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


def wire_ends(wire, outline):
    """Edges of wire on the cell's outline: ends, from which the wire runs into the cell for at least
    their own length, and the rest, where the wire runs along the outline."""
    border = db.Region(outline).edges()
    ends, along = [], []
    for edge in (wire.edges() & border).each():
        square = db.Edges([edge]).extended_in(edge.length())
        (ends if (square - wire).is_empty() else along).append(edge)
    return ends, along


def shield_faults(layout, top, entry):
    cell, net, ground = entry["cell"], entry["net"], entry["ground"]
    conductors = {name: flat(layout, top, LAYERS[name]) for name in STACK}
    extractor, found = labelled_nets(layout, top, conductors, [net, ground])
    (wires, wire_pins), (grounds, ground_pins) = found[net], found[ground]

    # nets
    faulty = []
    if not wire_pins:
        faulty.append(f"no pin labelled {net}")
    elif len(wires) > 1:
        faulty.append(f"the {wire_pins} pins labelled {net} are on {len(wires)} separate nets")
    if not ground_pins:
        faulty.append(f"no pin labelled {ground}")
    elif len(grounds) > 1:
        faulty.append(f"the {ground_pins} pins labelled {ground} are on {len(grounds)} separate nets")
    shorted = {candidate.cluster_id for candidate in wires} & {candidate.cluster_id for candidate in grounds}
    if shorted:
        faulty.append(f"{net} and {ground} are one net")
    faulty = [f"bias shield faulty: {cell}: {text}" for text in faulty]
    if not wires or shorted:
        return faulty

    def shapes(nets, name):
        region = db.Region()
        for candidate in nets:
            region += extractor.shapes_of_net(candidate, conductors[name], True)
        return region.merged()

    # a named core is where the net is spread to its loads, so the shield is held only outside it
    inside = db.Region(top.bbox())
    core = entry.get("core")
    for name in [core] if isinstance(core, str) else core or []:
        cores = core_boxes(layout, top, name)
        if not cores:
            raise StructureError(f"cell {cell} places no {name}")
        for box in cores:
            inside -= db.Region(box)

    wire = shapes(wires, "met2") & inside
    if wire.is_empty():
        return faulty + [f"bias shield faulty: {cell}: {net} has no met2"]
    shield = {name: shapes(grounds, name) for name in ("met1", "met2", "met3")}
    outline = top.bbox()
    missing = []

    dbu = layout.dbu
    _, along = wire_ends(wire, outline)
    for edge in along:
        missing.append(f"{net} runs along the cell's outline {span(edge.bbox(), dbu)}")

    # side wires: closing the wire and the vss met2 over SIDE_GAP buries every edge that has vss
    # met2 beside it within that space; ends on the outline continue in the next cell
    half_gap = round(SIDE_GAP / dbu / 2)
    closed = (wire + shield["met2"]).sized(half_gap).sized(-half_gap)
    rim = (wire.sized(1) - wire) & inside
    for piece in (rim - closed).merged().each():
        missing.append(f"no {ground} met2 within {SIDE_GAP:g} um beside {net} {span(piece.bbox(), dbu)}")

    # a break in a side wire that the closing above has bridged
    side = shield["met2"]
    breaks = ((side.sized(half_gap).sized(-half_gap) - side) & inside).interacting(wire.sized(2 * half_gap))
    for piece in breaks.merged().each():
        missing.append(f"break in the {ground} met2 beside {net} {span(piece.bbox(), dbu)}")

    # plates
    reach = round(PLATE_REACH / dbu)
    cover = wire.sized(reach) & inside
    for name, word in (("met1", "under"), ("met3", "over")):
        for piece in (cover - shield[name]).merged().each():
            missing.append(f"no {ground} {name} {word} {net} to {PLATE_REACH:g} um past its edges "
                           f"{span(piece.bbox(), dbu)}")

    return [f"bias shield missing: {cell}: {text}" for text in missing] + faulty


def check(config_path, gds_dir, cells=None, seg=None):
    """Every listed cell, or the named cells, of those that exist at seg."""
    config = load_config(config_path)
    jobs = [("ring", entry) for entry in config["ring"]] + [("shield", entry) for entry in config["shield"]]
    if seg is not None and seg not in SEGMENTATIONS:
        raise StructureError(f"SEG must be one of {', '.join(map(str, SEGMENTATIONS))}, got {seg}")
    present = [(kind, entry) for kind, entry in jobs if seg is None or seg in entry.get("seg", SEGMENTATIONS)]
    if cells:
        listed = {entry["cell"] for _, entry in jobs}
        unknown = [name for name in cells if name not in listed]
        if unknown:
            raise StructureError(f"configuration {config_path} lists no cell {', '.join(unknown)}")

        # a named cell is checked by its entries at seg, or by all of them where none holds at seg
        found = []
        for name in cells:
            own = [job for job in present if job[1]["cell"] == name]
            found += own or [job for job in jobs if job[1]["cell"] == name]
        jobs = found
    else:
        jobs = present

    results = []
    read = {}
    for kind, entry in jobs:
        cell = entry["cell"]
        if cell not in read:
            read[cell], _ = read_top(gds_dir, cell)
        layout = read[cell]
        top = layout.cell(cell)
        if kind == "ring":
            faults = cell_faults(layout, top, entry)
            rings = "guard ring" if entry["rings"] == 1 else f"{entry['rings']} guard rings"
            cores = entry.get("core", [])
            around = f" around {', '.join([cores] if isinstance(cores, str) else cores)}" if cores else ""
            passed = f"ok: {cell}: {rings}{around} tied to {entry['net']}"
        else:
            faults = shield_faults(layout, top, entry)
            passed = f"ok: {cell}: {entry['net']} shielded by {entry['ground']} on met1, met2 and met3"
        if faults:
            results += [(cell, False, text) for text in faults]
        else:
            results.append((cell, True, passed))
    return results


def product_segmentation():
    from .. import design
    try:
        return design.load()["dac.thermometer_bits"]
    except design.DesignError as error:
        raise StructureError(str(error)) from None


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m veegrid.checks.structure",
        description="Require closed, contacted p-tap guard rings, tied to their net, round every device, "
                    "and a vss shield round every shielded met2 wire.",
    )
    parser.add_argument("cells", nargs="*", help="cells to check (default: every listed cell at SEG)")
    parser.add_argument("--config", type=Path, default=DEFAULT_CONFIG)
    parser.add_argument("--gds-dir", type=Path, default=DEFAULT_GDS_DIR)
    parser.add_argument("--seg", type=int, help="segmentation of the build (default: the sizing file's)")
    args = parser.parse_args(argv)

    try:
        seg = args.seg if args.seg is not None else product_segmentation()
        results = check(args.config, args.gds_dir, args.cells, seg)
    except StructureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    for _, _, message in results:
        print(message)
    return 0 if results and all(ok for _, ok, _ in results) else 1


if __name__ == "__main__":
    sys.exit(main())
