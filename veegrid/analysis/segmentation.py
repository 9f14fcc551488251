"""The segmentation sweep with the drawn logic: the switch cell's logic row and the decoder block
at each SEG, against the estimate of the sizing study."""

import argparse
import json
import math
import subprocess
import sys
from pathlib import Path

from .. import design as design_file
from ..blocks import decoder, switch, tiler
from ..checks.views import ViewError, read_lef
from ..layout import logic
from . import sizing
from .sizing import SizingError

ROOT = Path(__file__).resolve().parent.parent.parent
LEF = ROOT / "build" / "lef"
RECORDS = ROOT / "build" / "segmentation"
DOC = ROOT / "doc"
SIZING_RUN = DOC / "sizing_run.json"
RUN = DOC / "segmentation_run.json"
FIGURE = DOC / "segmentation_veegrid.png"
GENERATOR = "python3 -m veegrid.analysis.segmentation report"

# the decoder block is estimated, until it is drawn, as two nand2 for each of its output lines
ESTIMATE_GATE = "nand2"
ESTIMATE_GATES_PER_LINE = 2

# agreement of the estimate sweep recomputed here with the one the sizing study recorded
RECORD_TOLERANCE = 1e-9


def commit():
    """The checked-out commit, marked when the tree has changes."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise SizingError(f"cannot read the commit ({error})") from None
    return head + (" with changes" if changed else "")


# areas read from LEF

def macro(path, cell):
    """cell's MACRO in the LEF at path, with a positive width and height."""
    try:
        macros = read_lef(path)
    except ViewError as error:
        raise SizingError(str(error)) from None
    if cell not in macros:
        raise SizingError(f"{path} holds no MACRO {cell}")
    found = macros[cell]
    if not found.size:
        raise SizingError(f"{path}: MACRO {cell} has no SIZE")
    for name, value in zip(("width", "height"), found.size):
        if not math.isfinite(value) or value <= 0:
            raise SizingError(f"{path}: MACRO {cell} has a {name} of {value:g}")
    return found


def macro_size(path, cell):
    return macro(path, cell).size


def logic_row(lef_dir=LEF):
    """Cells of switch_msb's logic row, left to right, each with its LEF width and height, and the
    row's area."""
    cells = [cell for _, cell, _ in switch.logic_instances(switch.MSB)]
    sizes = [(cell, *macro_size(Path(lef_dir) / f"{cell}.lef", cell)) for cell in cells]
    heights = {height for _, _, height in sizes}
    if heights != {logic.ROW_HEIGHT}:
        raise SizingError(f"the logic row's cells are {', '.join(f'{height:g}' for height in sorted(heights))} um "
                          f"tall, not {logic.ROW_HEIGHT:g} um")
    return sizes, sum(width for _, width, _ in sizes) * logic.ROW_HEIGHT


def decoder_size(path, seg):
    """Width and height of the decoder block in the LEF at path, which must hold the ports of SEG."""
    found = macro(path, decoder.NAME)
    pins = set(found.pins)
    wanted = {port.name for port in decoder.ports(seg)}
    if pins != wanted:
        extra, missing = sorted(pins - wanted), sorted(wanted - pins)
        raise SizingError(f"{path}: the decoder's pins are not those of SEG {seg}"
                          + (f"; not at SEG {seg}: {', '.join(extra)}" if extra else "")
                          + (f"; missing: {', '.join(missing)}" if missing else ""))
    return found.size


def decoder_estimate(seg, gate_area):
    """Estimated area of the decoder block: ESTIMATE_GATES_PER_LINE gates of gate_area for each output line."""
    return ESTIMATE_GATES_PER_LINE * sizing._positive("gate area", gate_area) * len(decoder.outputs(seg))


# records of the drawn decoder, one a SEG

def record_path(seg, folder=RECORDS):
    return Path(folder) / f"decoder_seg{seg}.json"


def record(seg, lef=LEF / "decoder.lef", folder=RECORDS):
    tiler.check_segmentation(seg)
    width, height = decoder_size(lef, seg)
    entry = {"seg": seg, "width_um": width, "height_um": height, "area_um2": width * height,
             "lef": str(lef), "commit": commit()}
    Path(folder).mkdir(parents=True, exist_ok=True)
    record_path(seg, folder).write_text(json.dumps(entry, indent=1) + "\n")
    return entry


def read_record(seg, folder=RECORDS):
    """The drawn decoder's area at seg from its record, None where there is no record."""
    path = record_path(seg, folder)
    if not path.is_file():
        return None
    try:
        entry = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise SizingError(f"{path}: not readable as JSON ({error})") from None
    if not isinstance(entry, dict) or entry.get("seg") != seg:
        raise SizingError(f"{path}: not a record of SEG {seg}")
    for key in ("width_um", "height_um", "area_um2"):
        sizing._positive(f"{path}: {key}", entry.get(key))
    if not math.isclose(entry["width_um"] * entry["height_um"], entry["area_um2"], rel_tol=1e-9):
        raise SizingError(f"{path}: area_um2 is not width_um times height_um")
    return entry


def decoder_areas(gate_area, estimate_missing=False, folder=RECORDS):
    """{SEG: (area, source)} for every SEG, from the records, or estimated where there is none and
    estimate_missing is set."""
    found = {}
    for seg in tiler.SEGMENTATIONS:
        entry = read_record(seg, folder)
        if entry is not None:
            found[seg] = (entry["area_um2"], f"drawn, build/lef/decoder.lef at {entry['commit']}")
        elif estimate_missing:
            found[seg] = (decoder_estimate(seg, gate_area), "estimated")
        else:
            raise SizingError(f"no drawn decoder area at SEG {seg} ({record_path(seg, folder)}); run "
                              "make segmentation, or give --estimate-missing")
    return found


# the estimate of the sizing study

def sizing_record(design, path=SIZING_RUN):
    """Unit area at the DNL bound and estimated decoder area per cell from the sizing study's record,
    whose estimate sweep must follow from them."""
    try:
        run = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise SizingError(f"no sizing record at {path}; run make sizing") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise SizingError(f"{path}: not readable as JSON ({error})") from None
    if not isinstance(run, dict):
        raise SizingError(f"{path}: not a sizing record")
    unit = sizing._positive(f"{path}: dnl_unit_area_um2", run.get("dnl_unit_area_um2"))
    cell = sizing._positive(f"{path}: decode_area_um2", run.get("decode_area_um2"))
    rows = sizing.segmentation_sweep(design["dac.bits"], unit, cell, design["sizing.inl_limit_lsb"],
                                     design["sizing.dnl_limit_lsb"])
    recorded = run.get("own_sweep")
    computed = [[row.thermometer_bits, row.analog_area, row.decode_area, row.total_area] for row in rows]
    if not _same_sweep(recorded, computed):
        raise SizingError(f"{path}: own_sweep does not follow from its unit and decoder areas and the sizing "
                          "file's limits")
    return unit, cell, rows


def _same_sweep(recorded, computed):
    if not isinstance(recorded, list) or len(recorded) != len(computed):
        return False
    for line, wanted in zip(recorded, computed):
        if not isinstance(line, list) or len(line) != len(wanted):
            return False
        for value, want in zip(line, wanted):
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                return False
            if not math.isclose(value, want, rel_tol=RECORD_TOLERANCE):
                return False
    return True


# the report

def table(rows, logic_area=None):
    lines = []
    for row in rows:
        line = {"m": row.thermometer_bits, "analog_um2": row.analog_area, "decoder_um2": row.decode_area,
                "total_um2": row.total_area}
        if logic_area is not None:
            line["logic_um2"] = logic_area * 2 ** row.thermometer_bits
            line["decoder_block_um2"] = None if row.bound else row.decode_area - line["logic_um2"]
            line["lower_bound"] = row.bound
        lines.append(line)
    return lines


def report(design_path=design_file.DEFAULT_PATH, estimate_missing=False, lef_dir=LEF, folder=RECORDS,
           run_path=RUN, figure=FIGURE):
    design = design_file.load(design_path)
    bits = design["dac.bits"]
    unit, estimate_cell, estimate_rows = sizing_record(design)
    row_cells, logic_area = logic_row(lef_dir)
    gate_width, gate_height = macro_size(Path(lef_dir) / f"{ESTIMATE_GATE}.lef", ESTIMATE_GATE)
    areas = decoder_areas(gate_width * gate_height, estimate_missing, folder)
    rows = sizing.drawn_sweep(bits, unit, logic_area, {seg: area for seg, (area, _) in areas.items()},
                              design["sizing.inl_limit_lsb"], design["sizing.dnl_limit_lsb"], tiler.SEGMENTATIONS)
    best = sizing.least_drawn(rows)
    estimate_best = sizing.least_total(estimate_rows)
    drawn = sorted((row for row in rows if not row.bound), key=lambda row: row.total_area)

    result = {
        "written_by": f"{GENERATOR} (make segmentation); do not edit",
        "commit": commit(),
        "inl_limit_lsb": design["sizing.inl_limit_lsb"], "dnl_limit_lsb": design["sizing.dnl_limit_lsb"],
        "dnl_unit_area_um2": unit,
        "estimate_cell_um2": estimate_cell,
        "logic_row": [{"cell": cell, "width_um": width, "height_um": height} for cell, width, height in row_cells],
        "logic_row_um2": logic_area,
        "decoder": {str(seg): {"area_um2": area, "per_cell_um2": area / 2 ** seg, "source": source}
                    for seg, (area, source) in areas.items()},
        "estimate_optimum": estimate_best.thermometer_bits,
        "drawn_optimum": best.thermometer_bits,
        "drawn_lead_um2": drawn[1].total_area - drawn[0].total_area,
        "drawn_runner_up": drawn[1].thermometer_bits,
        "estimate_sweep": table(estimate_rows),
        "drawn_sweep": table(rows, logic_area),
    }
    Path(run_path).write_text(json.dumps(result, indent=1) + "\n")

    from .figures_plot import plot_drawn_sweep
    plot_drawn_sweep(estimate_rows, rows, figure, f"drawn logic row; decoder {decoder_status(areas)}", GENERATOR)
    return result


def decoder_status(areas):
    """Which SEG have a drawn decoder and which an estimated one, in words."""
    groups = {}
    for seg, (_, source) in sorted(areas.items()):
        groups.setdefault(source.split(",")[0], []).append(str(seg))
    return ", ".join(f"{kind} at SEG {', '.join(segs)}" for kind, segs in groups.items())


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m veegrid.analysis.segmentation")
    steps = parser.add_subparsers(dest="step", required=True)
    step = steps.add_parser("record", help="keep the drawn decoder's area at SEG from build/lef/decoder.lef")
    step.add_argument("--seg", type=int, required=True)
    step = steps.add_parser("report", help="the sweep with the drawn logic; rewrites doc/segmentation_run.json "
                                           "and doc/segmentation_veegrid.png")
    step.add_argument("--design", default=str(design_file.DEFAULT_PATH))
    step.add_argument("--estimate-missing", action="store_true",
                      help="estimate the decoder at a SEG that has no record of the drawn one")
    args = parser.parse_args(argv)
    try:
        if args.step == "record":
            entry = record(args.seg)
            print(f"decoder at SEG {args.seg}: {entry['width_um']:g} x {entry['height_um']:g} um, "
                  f"{entry['area_um2']:.1f} um2")
        else:
            result = report(args.design, args.estimate_missing)
            sources = ", ".join(f"SEG {seg} {entry['source'].split(',')[0]}" for seg, entry in result["decoder"].items())
            print(f"least total: M = {result['estimate_optimum']} with the estimate, M = {result['drawn_optimum']} "
                  f"with the drawn logic ({sources})")
    except (SizingError, design_file.DesignError, tiler.TilerError, OSError) as error:
        print(f"veegrid.analysis.segmentation {args.step}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
