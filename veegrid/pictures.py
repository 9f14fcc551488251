"""Layout and schematic pictures of the primitives, for the documents."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import klayout.lay as lay

from . import build
from .checks.structure import StructureError, read_top
from .schematic.xschem import kit_folder

ROOT = Path(__file__).resolve().parent.parent
PICTURES = ROOT / "doc" / "pictures"
PRIMITIVES = ["unit_cell", "cc_mirror", "guard_ring", "dummy_ring", "inverter", "nand2", "nor2", "latch", "driver"]
PICTURE_LIMIT = 300_000      # bytes

LAYOUT_SCALE = 100           # pixels per um
LAYOUT_LONGEST = 1600        # pixels
LAYOUT_MARGIN = 0.2          # um round the cell
LAYOUT_TEXT = 20             # label height in pixels
LAYOUT_CONFIG = {
    "background-color": "#000000",
    "grid-visible": "false",
    "text-visible": "true",
    "text-color": "#ffffff",
    "text-font": "2",
    "text-lazy-rendering": "false",
}

SCHEMATIC_SCALE = 1.2        # pixels per xschem unit
SCHEMATIC_LONGEST = 1600     # pixels
SCHEMATIC_MARGIN = 30        # xschem units
XSCHEM_TIMEOUT = 120
XSCHEM_HEADER = "v {xschem version="
_XSCHEM_FAULT = re.compile(r"not found|skip record|malformed|error|unable to", re.IGNORECASE)
_PATH = re.compile(r"\S*/\S*")

# xschem picks its framing and size here, so that the caller can check what it wrote
SCHEMATIC_SCRIPT = """\
set instances [xschem get instances]
xschem select_all
set box [xschem get bbox_selected]
set count [xschem get lastsel]
xschem unselect_all
if {{$count == 0}} {{
  puts "veegrid picture empty"
  exit
}}
lassign $box x1 y1 x2 y2
set x1 [expr {{$x1 - {margin}}}]
set y1 [expr {{$y1 - {margin}}}]
set x2 [expr {{$x2 + {margin}}}]
set y2 [expr {{$y2 + {margin}}}]
set scale [expr {{min({scale}, {longest} / ($x2 - $x1), {longest} / ($y2 - $y1))}}]
set width [expr {{round(($x2 - $x1) * $scale)}}]
set height [expr {{round(($y2 - $y1) * $scale)}}]
puts "veegrid picture $width $height $instances"
xschem print png {{{out}}} $width $height $x1 $y1 $x2 $y2
"""


class PictureError(Exception):
    pass


def layer_properties():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise PictureError("PDK_ROOT is not set")
    path = Path(root) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    if not path.is_file():
        raise PictureError(f"no kit layer properties at {path}")
    return path


def layout_size(box, longest=LAYOUT_LONGEST):
    """Picture size in pixels for a cell box in um, with the margin round it."""
    width, height = box.width() + 2 * LAYOUT_MARGIN, box.height() + 2 * LAYOUT_MARGIN
    scale = min(LAYOUT_SCALE, longest / width, longest / height)
    return round(width * scale), round(height * scale), scale


def _blank(pixels):
    background = lay.PixelBuffer(pixels.width(), pixels.height())
    background.fill(pixels.pixel(0, 0))
    return pixels == background


def _save(write, out):
    """Writes through a temporary file in out's folder, so that a failed run leaves no picture."""
    out = Path(out).resolve()
    out.parent.mkdir(parents=True, exist_ok=True)
    temporary = out.with_name(f".{out.stem}.partial.png")
    temporary.unlink(missing_ok=True)
    try:
        result = write(temporary)
        written = temporary.stat().st_size
        if written == 0:
            raise PictureError(f"{out.name}: nothing was written")
        if written > PICTURE_LIMIT:
            raise PictureError(f"{out.name}: {written} bytes, above the limit of {PICTURE_LIMIT}")
        temporary.replace(out)
    finally:
        temporary.unlink(missing_ok=True)
    return result


def draw_layout(name, gds_dir, out, longest=LAYOUT_LONGEST):
    """PNG of cell name from gds_dir/name.gds in the kit's layer colours; returns its size."""
    try:
        layout, cell = read_top(gds_dir, name)
    except StructureError as error:
        raise PictureError(str(error)) from None
    box = cell.dbbox()
    if box.empty() or box.width() == 0 or box.height() == 0:
        raise PictureError(f"cell {name} in {path} has no shapes")

    width, height, scale = layout_size(box, longest)
    view = lay.LayoutView()
    for key, value in LAYOUT_CONFIG.items():
        view.set_config(key, value)
    view.set_config("default-text-size", f"{LAYOUT_TEXT / scale:.4f}")
    view.show_layout(layout, False)
    view.load_layer_props(str(layer_properties()))
    view.active_cellview().cell = cell
    view.max_hier()
    pixels = view.get_pixels_with_options(width, height, 0, 1, 0.0, box.enlarged(LAYOUT_MARGIN))
    if _blank(pixels):
        raise PictureError(f"the layout picture of {name} came out blank")

    def write(temporary):
        pixels.write_png(str(temporary))
        return width, height

    return _save(write, out)


def _xschem_command(rcfile, folder, script, schematic):
    for tool in ("xvfb-run", "xschem"):
        if shutil.which(tool) is None:
            raise PictureError(f"{tool} is not on PATH; make pictures needs xschem and Debian's xvfb")

    # xschem prints PNG only through an X server, so each run gets its own Xvfb
    setup = "; ".join([
        "set bespice_listen_port {}",
        "set dark_colorscheme 0",
        f"set XSCHEM_LIBRARY_PATH [join [list {{{folder}}} $XSCHEM_LIBRARY_PATH] :]",
    ])
    return [
        "xvfb-run", "--auto-servernum", "--server-args=-screen 0 1280x1024x24",
        "xschem", "-q", "-r", "--rcfile", str(rcfile), "--tcl", setup, "--script", str(script), str(schematic),
    ]


def draw_schematic(name, sch_dir, out):
    """PNG of sch_dir/name.sch drawn by xschem with the kit's xschemrc; returns its size."""
    folder = Path(sch_dir).resolve()
    path = folder / f"{name}.sch"
    if not path.is_file():
        raise PictureError(f"no schematic for cell {name} at {path}")
    text = path.read_text(errors="replace")
    if not text.startswith(XSCHEM_HEADER):
        raise PictureError(f"{path} is not an xschem schematic (no '{XSCHEM_HEADER}' first)")
    for place in (folder, Path(out).resolve().parent):
        if re.search(r"[{}\\:]", str(place)):
            raise PictureError(f"xschem cannot be given a path in {place}")
    rcfile = kit_folder() / "xschemrc"
    if not rcfile.is_file():
        raise PictureError(f"{rcfile} is missing")
    placed = len(re.findall(r"^C \{", text, re.MULTILINE))

    # xschem looks for ~/.xschem, which a CI home does not have
    (Path.home() / ".xschem").mkdir(parents=True, exist_ok=True)

    def write(temporary):
        with tempfile.TemporaryDirectory() as scratch:
            script = Path(scratch) / "picture.tcl"
            script.write_text(SCHEMATIC_SCRIPT.format(
                margin=SCHEMATIC_MARGIN, scale=SCHEMATIC_SCALE, longest=SCHEMATIC_LONGEST, out=temporary))
            try:
                result = subprocess.run(
                    _xschem_command(rcfile, folder, script, path), stdin=subprocess.DEVNULL,
                    capture_output=True, text=True, errors="replace", timeout=XSCHEM_TIMEOUT, cwd=scratch,
                )
            except subprocess.TimeoutExpired:
                raise PictureError(f"xschem did not draw {name} in {XSCHEM_TIMEOUT} s") from None
        output = result.stdout + result.stderr

        # failure checks
        problems = []
        if result.returncode != 0:
            problems.append(f"xschem exited with status {result.returncode}")
        # paths are taken out before matching because a folder can be named after an error
        problems += [line for line in output.splitlines() if _XSCHEM_FAULT.search(_PATH.sub("", line))]
        found = re.search(r"^veegrid picture (\d+) (\d+) (\d+)$", output, re.MULTILINE)
        if re.search(r"^veegrid picture empty$", output, re.MULTILINE):
            problems.append(f"xschem found nothing to draw in {path}")
        elif found is None:
            problems.append("xschem printed no picture size")
        elif int(found.group(3)) != placed:
            problems.append(f"xschem read {found.group(3)} of the {placed} instances in the file")
        if not problems:
            size = int(found.group(1)), int(found.group(2))
            try:
                pixels = lay.PixelBuffer.read_png(str(temporary))
            except RuntimeError as error:
                raise PictureError(f"xschem wrote no readable PNG for {name} ({error})") from None
            drawn = pixels.width(), pixels.height()
            if drawn != size:
                problems.append(f"xschem wrote {drawn[0]} x {drawn[1]} pixels, not {size[0]} x {size[1]}")
            elif _blank(pixels):
                problems.append("the picture came out blank")
        if problems:
            raise PictureError(f"xschem picture of {name} failed:\n" + "\n".join(problems)
                               + "\nxschem output:\n" + output)
        return size

    return _save(write, out)


def tracks(name, design):
    """met2 tracks of a primitive as veegrid.build draws it, top to bottom, in the top cell's
    coordinates: net, centre y in um, and whether the track holds the cell's pin."""
    done, children = build.describe([name], design)
    _, drawn = done[name]
    boxes = [(net, box) for (net, _), box in drawn.tracks.items()]
    for child in children[name]:
        for placement in drawn.placements:
            if placement.cell == child.name:
                boxes += [(net, box.moved(placement.x, placement.y)) for (net, _), box in child.tracks.items()]
    pins = {(text, box.y0, box.y1) for text, layer, box, *_ in drawn.labels if layer == "m2"}
    rows = [(net, round(box.cy, 3), (net, box.y0, box.y1) in pins) for net, box in boxes]
    return sorted(rows, key=lambda row: -row[1])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m veegrid.pictures")
    parser.add_argument("cells", nargs="*", help=f"cells to draw (default: {' '.join(PRIMITIVES)})")
    parser.add_argument("--gds-dir", type=Path, default=build.BUILD / "gds")
    parser.add_argument("--sch-dir", type=Path, default=build.BUILD / "xschem")
    parser.add_argument("--out", type=Path, default=PICTURES)
    parser.add_argument("--layout-only", action="store_true", help="draw no schematic")
    parser.add_argument("--longest", type=int, default=LAYOUT_LONGEST, help="longest side of a layout picture, in pixels")
    args = parser.parse_args(argv)

    drawings = [("layout", lambda name, folder, out: draw_layout(name, folder, out, args.longest), args.gds_dir)]
    if not args.layout_only:
        drawings.append(("schematic", draw_schematic, args.sch_dir))
    try:
        for name in args.cells or PRIMITIVES:
            for kind, draw, folder in drawings:
                out = args.out / f"{name}_{kind}.png"
                width, height = draw(name, folder, out)
                print(f"wrote {out} ({width} x {height})")
    except (PictureError, RuntimeError) as error:
        print(f"veegrid.pictures: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
