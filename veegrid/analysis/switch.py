"""The switch cells' drive coupling into vb2, read from their extracted netlists, their latches
written while transparent, and switch_msb on 16 unit sources at the corners of the CI form."""

import argparse
import json
import sys
import tempfile
from pathlib import Path

from .. import design as design_file
from ..blocks.switch import NAMES
from .coupling import CouplingError, drive_coupling, drive_faults
from .figures import FigureError, agreement, read_printed
from .logic import (CONFIG, CORNERS as LOGIC_CORNERS, EXTRACTED, ROOT, SUPPLY_V, _signoff, off_level, ports_of, run,
                    signoff_header)

BENCH = "switch_rout"
CORNERS = ["tt_27", "ss_m40", "ss_125", "ff_m40", "ff_125"]
FIGURES = ["margin_m1_mv", "margin_m2_mv", "margin_m3_mv", "rout_mohm", "rout_ac_mohm", "hand_mohm", "cell_ua",
           "source_mv", "tail_mv", "vb2_mv"]

# the hand product is held as the unit_cell's is; the two ways of taking dI/dV are one figure
HAND_TOLERANCE = 0.25
AC_TOLERANCE = 0.01


def run_log(config, corner, root=ROOT):
    return Path(root) / "build" / "signoff" / f"{Path(config).stem}.sim.{BENCH}" / "spec" / BENCH / corner / "run.log"


def bench_figures(config=CONFIG, corners=CORNERS):
    """The bench's figures at each corner, from one `signoff sim` of them all."""
    for corner in corners:
        run_log(config, corner).unlink(missing_ok=True)
    _signoff("sim", config, BENCH, "--corner", ",".join(corners))
    found = {}
    for corner in corners:
        path = run_log(config, corner)
        if not path.is_file():
            raise FigureError(f"signoff wrote no run log at {path}")
        try:
            found[corner] = read_printed(path.read_text(), FIGURES)
        except FigureError as error:
            raise FigureError(f"{path}: {error}") from None
    return found


def bench_faults(corner, values, source_min_mv):
    """M1 below its margin, M2 or M3 out of saturation, and output resistances that disagree."""
    faults = []
    if values["margin_m1_mv"] < source_min_mv:
        faults.append(f"{corner}: M1 has {values['margin_m1_mv']:.0f} mV of margin, under {source_min_mv:g} mV")
    for device in ("m2", "m3"):
        if values[f"margin_{device}_mv"] <= 0:
            faults.append(f"{corner}: {device.upper()} is out of saturation ({values[f'margin_{device}_mv']:.0f} mV)")
    for name, tolerance in (("hand_mohm", HAND_TOLERANCE), ("rout_ac_mohm", AC_TOLERANCE)):
        try:
            agreement(values["rout_mohm"], values[name], tolerance)
        except FigureError as error:
            faults.append(f"{corner}: rout_mohm against {name}: {error}")
    return faults


# the steps are long, so that the check holds the level that the open latch takes, and the
# driver's deliberately slow falling output, which its own bench times, does not count against it
WRITE_LEVELS = (0, 1, 0, 1)
STEP_NS = 10.0
EDGE_NS = 0.1


def write_deck(header, netlists):
    """Each cell with clk, vb2 and its outputs held high and its input stepped through WRITE_LEVELS
    halfway through each step, so that every level is written into the open latch through its pass
    gates; inp is read at the end of each step."""
    lines = ["* switch cells written while transparent", header.rstrip()]
    lines += [f".include {Path(path).resolve()}" for path in netlists.values()]
    lines.append(f"Vsupply vddd 0 {SUPPLY_V:g}")
    held = {"clk": "vddd", "outp": "vddd", "outn": "vddd", "vb2": "vddd", "src": "0", "previous_row": "0",
            "column": "0", "vddd": "vddd", "vss": "0"}
    names = []
    for cell, path in netlists.items():
        points = [f"0 {WRITE_LEVELS[0] * SUPPLY_V:g}"]
        for step, (before, after) in enumerate(zip(WRITE_LEVELS, WRITE_LEVELS[1:])):
            edge = (step + 1.5) * STEP_NS
            points += [f"{edge:g}n {before * SUPPLY_V:g}", f"{edge + EDGE_NS:g}n {after * SUPPLY_V:g}"]
        drive = f"{cell}_in"
        lines.append(f"V{drive} {drive} 0 pwl({' '.join(points)})")
        pins = [held.get(port, drive) for port in ports_of(path, cell)]
        lines.append(f"X{cell} {' '.join(pins)} {cell}")
        for step in range(len(WRITE_LEVELS)):
            names.append(f"{cell}_inp_{step}")
            lines.append(f".meas tran {names[-1]} find v(x{cell}.inp) at={(step + 1) * STEP_NS - EDGE_NS:g}n")
    lines += [".option method=gear", f".tran 50p {len(WRITE_LEVELS) * STEP_NS:g}n", ".end", ""]
    return "\n".join(lines), names


def write_faults(config, corner, cells, folder):
    """Steps at which an extracted cell's inp misses its input at corner, from the netlists that
    `signoff extract` wrote."""
    netlists = {cell: EXTRACTED / f"{cell}.spice" for cell in cells}
    deck, names = write_deck(signoff_header(config, corner), netlists)
    values = run(deck, names, folder)
    faults = []
    for cell in cells:
        for step, level in enumerate(WRITE_LEVELS):
            volts = values[f"{cell}_inp_{step}"]
            if off_level(volts, level):
                faults.append(f"{corner}: {cell} step {step}: inp is {volts:.3f} V, not level {level}")
    return faults


def coupling(cells=NAMES, folder=EXTRACTED):
    """inp and inn to vb2 of each cell, in fF, from the netlists that `signoff extract` wrote."""
    for cell in cells:
        (Path(folder) / f"{cell}.spice").unlink(missing_ok=True)
    _signoff("extract", CONFIG, *cells)
    return {cell: drive_coupling(Path(folder) / f"{cell}.spice", cell) for cell in cells}


def study(out, design_path):
    design = design_file.load(design_path)
    couplings = coupling()
    faults = [fault for cell, values in couplings.items() for fault in drive_faults(cell, values)]
    for cell, values in couplings.items():
        print(f"{cell}: inp to vb2 {values['inp']:.4g} fF, inn to vb2 {values['inn']:.4g} fF")
    with tempfile.TemporaryDirectory() as scratch:
        for config, corners in LOGIC_CORNERS.items():
            for corner in corners:
                found = write_faults(config, corner, NAMES, Path(scratch) / corner)
                print(f"{corner}: the open latches of {len(NAMES)} cells written " + ("with faults" if found else "clean"))
                faults += found
    figures = bench_figures()
    for corner, values in figures.items():
        faults += bench_faults(corner, values, design["overdrive.source_margin_min_mv"])
        print(f"{corner}: " + ", ".join(f"{name} {value:.4g}" for name, value in values.items()))
    if faults:
        raise FigureError("; ".join(faults))
    record = {"written_by": "python3 -m veegrid.analysis.switch (make switch-study); do not edit",
              "coupling_ff": {cell: {drive: round(value, 5) for drive, value in values.items()}
                              for cell, values in couplings.items()},
              "corners": {corner: {name: round(value, 4) for name, value in values.items()}
                          for corner, values in figures.items()}}
    Path(out).write_text(json.dumps(record, indent=1) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m veegrid.analysis.switch")
    parser.add_argument("--json", default=str(ROOT / "doc" / "switch_run.json"))
    parser.add_argument("--design", default=str(design_file.DEFAULT_PATH))
    args = parser.parse_args(argv)
    try:
        study(args.json, args.design)
    except (FigureError, CouplingError, design_file.DesignError) as error:
        print(f"veegrid.analysis.switch: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
