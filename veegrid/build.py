"""Builds the schematic, netlist and layout views of veegrid cells."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from . import design as design_file
from .blocks import (abut, bias_decap, bias_route, cc_mirror, cs_array, decoder, logic, pnp_group, ref80u, rings, switch,
                     switch_matrix, tiler, trim_ladder, unit_cell)
from .checks import structure

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
STRUCTURE_LIST = ROOT / "design" / "structure.toml"
MAGIC_TIMEOUT = 600


class BuildError(Exception):
    pass


# each builder returns the cell's description, its layout and the layouts it places that
# must be drawn first

def _unit_cell(design, done, seg):
    return unit_cell.describe(design), unit_cell.layout(design), []


def _cc_mirror(design, done, seg):
    cell, core, top = cc_mirror.layout(design)
    return cell, top, [core]


def _guard_ring(design, done, seg):
    return (*rings.guard_ring_cell(), [])


def _dummy_ring(design, done, seg):
    cell, core, top = rings.dummy_ring_cell(design)
    return cell, top, [core]


def _bias_decap(design, done, seg):
    return bias_decap.describe(design), bias_decap.layout(design), []


def _cs_array(design, done, seg):
    return cs_array.layout(design, seg)


def _abut_cs_array(design, done, seg):
    cell, drawn = done["cs_array"]
    return cs_array.abut_describe(cell), cs_array.abut_layout(cell, drawn), []


def _bias_route(design, done, seg):
    return (*bias_route.layout(design), [])


def _trim_ladder(name):
    def builder(design, done, seg):
        cell, core, top = trim_ladder.layout(design, name)
        return cell, top, [core]
    return builder


def _pnp_group(design, done, seg):
    cell, core, top = pnp_group.layout()
    return cell, top, [core]


def _ref80u(design, done, seg):
    top, placed = ref80u.layout(design, {name: done[name][1] for name in ref80u.PARTS})
    return ref80u.describe(design), top, placed


def _abut(primitive, shared=("vss",), copies=len(abut.ORIENTATIONS)):
    def builder(design, done, seg):
        cell, drawn = done[primitive]
        return abut.describe(cell, shared, copies), abut.layout(cell, drawn, shared, copies), []
    return builder


def _logic(name):
    def builder(design, done, seg):
        return (*logic.layout(name, design), [])
    return builder


def _abut_logic(design, done, seg):
    cells = {name: done[name][0] for name in logic.NAMES}
    layouts = {name: done[name][1] for name in logic.NAMES}
    placed = logic.row_placements(logic.NAMES, {name: drawn.boundary.width for name, drawn in layouts.items()})
    return logic.abut_describe(cells, placed), logic.abut_layout(cells, layouts, placed), []


def _gate(design, done, seg):
    return (*switch.gate_layout(design), [])


def _switch(name):
    def builder(design, done, seg):
        if name not in switch.names(seg):
            raise BuildError(f"{name} does not exist at SEG {seg}; its switch cells are "
                             f"{', '.join(switch.names(seg))}")
        return switch.layout(name, design, {cell: done[cell][1] for cell in SWITCH_PARTS}, seg)
    return builder


SWITCH_PARTS = ["inverter", logic.DRIVER, switch.GATE]


def _decoder(design, done, seg):
    layouts = {name: done[name][1] for name in decoder.PARTS}
    return decoder.describe(design, seg), decoder.layout(design, seg, layouts), []


def _switch_matrix(design, done, seg):
    parts = {}
    logic_cells = {cell: done[cell][1] for cell in SWITCH_PARTS}
    for name in switch_matrix.switch_cells(seg):
        _, drawn, placed = switch.layout(name, design, logic_cells, seg)
        parts[name] = switch_matrix.Part(name, drawn, {**logic_cells, **{child.name: child for child in placed}})
    return (*switch_matrix.layout(design, seg, parts, done[decoder.NAME][1]), [])


def _matrix_parts(seg):
    return [decoder.NAME] + switch_matrix.switch_cells(seg)


# cell name, builder, cells it places
CELLS = {
    "unit_cell": (_unit_cell, []),
    "abut_unit_cell": (_abut("unit_cell"), ["unit_cell"]),
    "cc_mirror": (_cc_mirror, []),
    "abut_cc_mirror": (_abut("cc_mirror"), ["cc_mirror"]),
    "guard_ring": (_guard_ring, []),
    "abut_guard_ring": (_abut("guard_ring"), ["guard_ring"]),
    "dummy_ring": (_dummy_ring, []),
    "abut_dummy_ring": (_abut("dummy_ring"), ["dummy_ring"]),
    "bias_decap": (_bias_decap, []),
    "abut_bias_decap": (_abut("bias_decap"), ["bias_decap"]),
    "bias_route": (_bias_route, []),
    "abut_bias_route": (_abut("bias_route", ("vb", "vss"), copies=2), ["bias_route"]),
    "trim_ladder": (_trim_ladder("trim_ladder"), []),
    "abut_trim_ladder": (_abut("trim_ladder"), ["trim_ladder"]),
    "trim_ladder_r2": (_trim_ladder("trim_ladder_r2"), []),
    "abut_trim_ladder_r2": (_abut("trim_ladder_r2"), ["trim_ladder_r2"]),
    "pnp_group": (_pnp_group, []),
    "abut_pnp_group": (_abut("pnp_group"), ["pnp_group"]),
    "cs_array": (_cs_array, []),
    "abut_cs_array": (_abut_cs_array, ["cs_array"]),
    **{name: (_logic(name), []) for name in logic.NAMES},
    "abut_logic": (_abut_logic, list(logic.NAMES)),
    logic.DRIVER: (_logic(logic.DRIVER), []),
    switch.GATE: (_gate, []),
    **{name: (_switch(name), SWITCH_PARTS) for name in switch.ALL},
    decoder.NAME: (_decoder, decoder.PARTS),
    switch_matrix.NAME: (_switch_matrix, _matrix_parts),
    ref80u.NAME: (_ref80u, list(ref80u.PARTS)),
    "abut_ref80u": (_abut(ref80u.NAME), [ref80u.NAME]),
}


def every_cell(design, seg=None):
    """Every cell that exists at seg, the sizing file's SEG unless given."""
    present = switch.names(segmentation(design, seg))
    return [name for name in CELLS if name not in switch.ALL or name in present]


def order(names, seg=None):
    """names and the cells they place, each after the cells it places; a cell whose parts depend on
    SEG takes them at seg, the sizing file's SEG when seg is None."""
    unknown = [name for name in names if name not in CELLS]
    if unknown:
        raise BuildError(f"unknown cell {', '.join(unknown)}; known cells: {', '.join(CELLS)}")
    result = []

    def visit(name):
        below = CELLS[name][1]
        if callable(below):
            below = below(design_file.load()["dac.thermometer_bits"] if seg is None else seg)
        for part in below:
            visit(part)
        if name not in result:
            result.append(name)

    for name in names:
        visit(name)
    return result


def counts_through(layouts, own):
    """own(layout) for each layout, added up over the layout and every cell it places."""
    counts = {}

    def count(name):
        if name not in counts:
            layout = layouts.get(name)
            if layout is None:
                counts[name] = 0
            else:
                counts[name] = own(layout) + sum(count(p.cell) for p in layout.placements)
        return counts[name]

    for name in layouts:
        count(name)
    return counts


def ring_counts(layouts):
    """Guard rings that each layout draws, its own and those of the cells it places."""
    return counts_through(layouts, lambda layout: int(layout.ring is not None))


def placed_cells(layouts, name):
    found = set()
    if layouts[name] is None:
        return found
    for placement in layouts[name].placements:
        found.add(placement.cell)
        if placement.cell in layouts:
            found |= placed_cells(layouts, placement.cell)
    return found


def read_list(path):
    try:
        config = structure.load_config(path)
    except structure.StructureError as error:
        raise BuildError(str(error)) from None
    unknown = sorted({entry["cell"] for entries in config.values() for entry in entries} - set(CELLS))
    if unknown:
        raise BuildError(f"{path} lists unknown cell {', '.join(unknown)}")
    return config


def listed_at(entries, seg):
    """The entries that hold at seg, the sizing file's SEG when seg is None: those without a seg
    list, and those whose list names it."""
    seg = design_file.load()["dac.thermometer_bits"] if seg is None else seg
    return [entry for entry in entries if seg in entry.get("seg", tiler.SEGMENTATIONS)]


def check_ring_list(names, layouts, path=STRUCTURE_LIST, seg=None):
    """The structure check's list must name every built cell that draws a ring, with its count."""
    entries = {entry["cell"]: entry for entry in listed_at(read_list(path)["ring"], seg)}

    counts = ring_counts(layouts)

    def rings(count):
        return f"{count} guard ring" + ("" if count == 1 else "s")

    for name in names:
        entry = entries.get(name)
        if entry is None:
            if counts[name]:
                raise BuildError(f"{name} draws {rings(counts[name])}, but {path} does not list it")
            continue
        if entry["rings"] != counts[name]:
            raise BuildError(f"{path} lists {rings(entry['rings'])} for {name}, which draws {counts[name]}")
        core = entry.get("core")
        if core is not None and core not in placed_cells(layouts, name):
            raise BuildError(f"{path} names core {core} for {name}, which does not place it")


def shield_counts(layouts):
    """Shielded routes that each layout draws, its own and those of the cells it places."""
    return counts_through(layouts, lambda layout: len(layout.shields))


def check_shield_list(names, layouts, path=STRUCTURE_LIST, seg=None):
    """The structure check's list must name every built cell that draws a shielded route, and each
    net that the cell shields itself."""
    listed = {}
    for entry in listed_at(read_list(path)["shield"], seg):
        listed.setdefault(entry["cell"], []).append(entry["net"])
    counts = shield_counts(layouts)
    for name in names:
        nets = listed.get(name, [])
        if counts[name] and not nets:
            routes = "a shielded route" if counts[name] == 1 else f"{counts[name]} shielded routes"
            raise BuildError(f"{name} draws {routes}, but {path} lists no shield for it")
        if nets and not counts[name]:
            raise BuildError(f"{path} lists a shield of {nets[0]} for {name}, which draws no shielded route")
        unlisted = [net for net in (layouts[name].shields if layouts[name] else []) if net not in nets]
        if unlisted:
            raise BuildError(f"{name} shields {unlisted[0]}, but {path} does not list that net for it")


def write_params(design, path):
    lines = ["* written by veegrid.build from the sizing file; do not edit"]
    for section, values in design.values.items():
        for key, value in values.items():
            if not isinstance(value, str):
                lines.append(f".param {section}_{key}={value:g}")
    path.write_text("\n".join(lines) + "\n")


def run_script(script, folder):
    """Runs a Magic Tcl script in folder with the kit's magicrc."""
    rc = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if shutil.which("magic") is None:
        raise BuildError("magic is not on PATH")
    try:
        return subprocess.run(
            ["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script)],
            cwd=folder, capture_output=True, text=True, timeout=MAGIC_TIMEOUT,
        )
    except subprocess.TimeoutExpired:
        raise BuildError(f"{Path(script).stem}: magic did not finish in {MAGIC_TIMEOUT} s") from None


def run_magic(name, tcl_text, root=BUILD):
    for folder in ("tcl", "mag", "gds", "lef"):
        (root / folder).mkdir(parents=True, exist_ok=True)
    script = root / "tcl" / f"{name}.tcl"
    script.write_text(tcl_text)
    result = run_script(script, root / "mag")
    (root / "mag" / f"{name}.out").write_text(result.stdout + result.stderr)
    found = re.search(rf"^veegrid drc {name} (\d+)$", result.stdout, re.M)
    gds = root / "gds" / f"{name}.gds"
    if result.returncode != 0 or found is None or not gds.is_file():
        raise BuildError(f"{name}: magic failed (exit {result.returncode}); see {root / 'mag' / name}.out")
    for line in re.findall(r"^veegrid drc error: .*$", result.stdout, re.M):
        print(f"{name}: magic {line[8:]}", file=sys.stderr)


def segmentation(design, seg=None):
    """SEG, the thermometer bits that the array is tiled for: the sizing file's unless given."""
    seg = design["dac.thermometer_bits"] if seg is None else seg
    tiler.check_segmentation(seg)
    return seg


def describe(names, design, seg=None):
    """Description, layout and placed layouts of each named cell and the cells below it, in build order."""
    seg = segmentation(design, seg)
    done = {}
    children = {}
    for name in order(names, seg):
        builder, _ = CELLS[name]
        cell, drawn, placed = builder(design, done, seg)
        done[name] = (cell, drawn)
        children[name] = placed
    return done, children


def build(names, design_path=design_file.DEFAULT_PATH, views=("schematic", "layout"), structure_list=STRUCTURE_LIST,
          seg=None):
    design = design_file.load(design_path)
    done, children = describe(names or every_cell(design, seg), design, seg)
    layouts = {name: drawn for name, (_, drawn) in done.items()}
    for placed in children.values():
        layouts.update({child.name: child for child in placed})
    seg = segmentation(design, seg)
    check_ring_list(list(done), layouts, structure_list, seg)
    check_shield_list(list(done), layouts, structure_list, seg)
    if "schematic" in views:
        from .schematic import xschem

    (BUILD / "spice").mkdir(parents=True, exist_ok=True)
    write_params(design, BUILD / "spice" / "design_params.spice")
    for name, (cell, drawn) in done.items():
        if "schematic" in views:
            folder = BUILD / "xschem"
            folder.mkdir(parents=True, exist_ok=True)
            xschem.write_symbol(cell, folder)
            xschem.write_schematic(cell, folder)
            xschem.netlist(name, folder, BUILD / "spice" / f"{name}.spice")
        if "layout" in views and drawn is not None:
            for child in children[name]:
                run_magic(child.name, child.tcl())
            run_magic(name, drawn.tcl(cell.port_names()))
        print(f"built {name}")
    return done


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m veegrid.build")
    parser.add_argument("cells", nargs="*", help="cells to build (default: all)")
    parser.add_argument("--design", default=str(design_file.DEFAULT_PATH))
    parser.add_argument("--views", default="schematic,layout")
    parser.add_argument("--seg", type=int, help="thermometer bits of the array (default: the sizing file's)")
    args = parser.parse_args(argv)
    try:
        build(args.cells, args.design, args.views.split(","), seg=args.seg)
    except (BuildError, design_file.DesignError, RuntimeError, ValueError) as error:
        print(f"veegrid.build: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
