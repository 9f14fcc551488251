"""ref80u's line and temperature benches on the schematic netlists with signoff's tt model lines
(doc/reference.md, Line and temperature).

    python3 -m veegrid.analysis.reference_sweeps line          writes doc/ref_line_run.json
    python3 -m veegrid.analysis.reference_sweeps temperature   writes doc/ref_temp_run.json

ref_line holds the code that the calibration picked at tt_27 and sweeps the supply. ref_temp runs
the untrimmed code 8 and that code from -40 to 125 C, and the trimmed code once more with a copy
of res_xhigh_po whose body carries the model card's tc1 and tc2. ngspice builds the kit's body as
a behavioural resistor, because it depends on its own voltage, and drops the card's TC there.
"""

import argparse
import json
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import build
from .. import design as design_file
from ..blocks import ref80u
from . import corners, reference, reference_probe

ROOT = corners.ROOT
RUNS = ROOT / "build" / "reference_sweeps"
CALIBRATION = ROOT / "doc" / "calibration_run.json"
LINE_RECORD = ROOT / "doc" / "ref_line_run.json"
TEMP_RECORD = ROOT / "doc" / "ref_temp_run.json"
CORNER = "tt_27"
SUPPLIES_V = (1.62, 1.71, 1.8, 1.89, 1.98)
TEMPERATURES_C = (-40, -15, 0, 27, 50, 75, 100, 125)
REFERENCE_CODE = reference.REFERENCE_CODE

KIT_RESISTOR = "sky130_fd_pr__res_xhigh_po"
TC_RESISTOR = "sky130_fd_pr__res_xhigh_po_tc"
# the TC copy against the kit's body, by hand: the current follows 1 / R within this share
HAND_TC_TOLERANCE = 0.05
# the card's nominal sheet resistance, which its tc1 takes, and the card's tc2
SHEET_OHM = 2000.0


class SweepError(RuntimeError):
    pass


# measurement

def spread(points):
    """The least and greatest current of a sweep and the span between them as a share of the
    current at the middle point (the nominal supply or 27 C)."""
    if len(points) < 2:
        raise SweepError("a sweep needs two or more points")
    values = [value for _, value in points]
    for value in values:
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise SweepError(f"a swept current must be a positive number, got {value!r}")
    keys = [key for key, _ in points]
    if len(set(keys)) != len(keys):
        raise SweepError("a sweep repeats a point")
    return min(values), max(values), (max(values) - min(values))


def slope_pct_per_v(points, nominal):
    """Line regulation: the change from the lowest to the highest supply, in % of the current at
    the nominal supply, per volt."""
    ordered = sorted(points)
    if len(ordered) < 2 or ordered[0][0] == ordered[-1][0]:
        raise SweepError("line regulation needs two supplies")
    return 100 * (ordered[-1][1] - ordered[0][1]) / nominal / (ordered[-1][0] - ordered[0][0])


def box_ppm_per_k(points):
    """The box temperature coefficient: the span over the mean current and the temperature range."""
    low, high, span = spread(points)
    temperatures = [key for key, _ in points]
    mean = sum(value for _, value in points) / len(points)
    return 1e6 * span / mean / (max(temperatures) - min(temperatures))


def tc_factor(tc1, tc2, temperature_c, tnom_c=25.0):
    difference = temperature_c - tnom_c
    return 1 + tc1 * difference + tc2 * difference ** 2


# set-ups

def with_supply(header, volts):
    lines = header.splitlines()
    found = [index for index, line in enumerate(lines) if re.match(r"^\.param vdd\s*=", line)]
    if len(found) != 1:
        raise SweepError("the model set-up has no single '.param vdd=' line")
    lines[found[0]] = f".param vdd={volts:g}"
    return "\n".join(lines) + "\n"


def with_temperature(header, celsius):
    lines = header.splitlines()
    found = [index for index, line in enumerate(lines) if line.lower().startswith(".temp")]
    if len(found) != 1:
        raise SweepError("the model set-up has no single .temp line")
    lines[found[0]] = f".temp {celsius:g}"
    return "\n".join(lines) + "\n"


def kit_resistor_text(header):
    """The kit's res_xhigh_po subcircuit, from the model file that the set-up includes."""
    paths = [line.split(None, 1)[1].strip().strip("'\"") for line in header.splitlines()
             if line.lower().startswith(".include") and line.rstrip().endswith("models_resistors.spice")]
    if len(paths) != 1:
        raise SweepError("the model set-up includes no single models_resistors.spice")
    text = Path(paths[0]).read_text()
    match = re.search(rf"^\.subckt\s+{KIT_RESISTOR}\s.*?^\.ends\s+{KIT_RESISTOR}\s*$", text, re.M | re.S)
    if not match:
        raise SweepError(f"{paths[0]} holds no {KIT_RESISTOR} subcircuit")
    return match.group(0)


def tc_copy(text):
    """The kit's subcircuit renamed, with its body's value times 1 + tc1 dT + tc2 dT^2 from the
    body's own model card; dT is the circuit's temperature less the card's tnom."""
    card = re.search(r"^\.model\s+resbody\s+r\s+tc1\s*=\s*(\{[^}]*\}|\S+)\s+tc2\s*=\s*(\S+)\s+tnom\s*=\s*(\S+)\s*$",
                     text, re.M)
    if not card:
        raise SweepError("the body's model card gives no tc1, tc2 and tnom")
    tc1, tc2, tnom = (group.strip("{}") for group in card.groups())
    body = re.search(r"^rbody t1 t2 resbody r = \{rbody\*", text, re.M)
    if not body:
        raise SweepError("the body resistor is not the 'rbody t1 t2 resbody r = {rbody*...' line")
    copy = re.sub(rf"^\.subckt\s+{KIT_RESISTOR}\s", f".subckt {TC_RESISTOR} ", text, count=1, flags=re.M)
    copy = re.sub(rf"^\.ends\s+{KIT_RESISTOR}\s*$", f".ends {TC_RESISTOR}", copy, count=1, flags=re.M)
    copy = copy.replace("rbody t1 t2 resbody r = {rbody*",
                        f"rbody t1 t2 resbody r = {{rbody*(1+({tc1})*(temper-{tnom})+({tc2})*(temper-{tnom})**2)*", 1)
    if TC_RESISTOR not in copy.splitlines()[0] or f".ends {TC_RESISTOR}" not in copy:
        raise SweepError("the copy of the resistor could not be renamed")
    return copy, {"tc1": tc1, "tc2": tc2, "tnom": tnom}


def tc_paths(header, folder=RUNS / "tc_copy"):
    """ref80u's netlist with every res_xhigh_po unit on the TC copy, and the copy itself."""
    paths = reference.netlist_paths()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    copy, card = tc_copy(kit_resistor_text(header))
    model = folder / "res_xhigh_po_tc.spice"
    model.write_text(copy + "\n")
    netlist = paths[ref80u.NAME].read_text()
    renamed = re.sub(rf"\b{KIT_RESISTOR}\b", TC_RESISTOR, netlist)
    if renamed == netlist:
        raise SweepError(f"{paths[ref80u.NAME]} holds no {KIT_RESISTOR}")
    cell = folder / f"{ref80u.NAME}.spice"
    cell.write_text(f".include {model.resolve()}\n" + renamed)
    return {ref80u.NAME: cell, "cc_mirror": paths["cc_mirror"]}, card


# runs

def calibrated_code():
    try:
        record = json.loads(CALIBRATION.read_text())
        return int(record["calibrations"][CORNER]["code"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise SweepError(f"{CALIBRATION}: no calibrated code at {CORNER} ({error})") from None


def point(name, header, design, code, paths=None):
    deck, names = reference.static_deck(header, design, code, paths=paths)
    values, _ = reference.run(RUNS / name, deck, names)
    return reference.working_point(RUNS / name, values)


def run_points(jobs, workers):
    def one(item):
        name, arguments = item
        return name, point(name, *arguments)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return dict(pool.map(one, jobs.items()))


def line(design, workers):
    header = corners.corner_header(CORNER, ROOT / reference.SHORT_FORM[0])
    code = calibrated_code()
    jobs = {f"line_{volts:.2f}": (with_supply(header, volts), design, code) for volts in SUPPLIES_V}
    found = run_points(jobs, workers)
    points = [(volts, found[f"line_{volts:.2f}"]["iout_ua"]) for volts in SUPPLIES_V]
    nominal = dict(points)[1.8]
    low, high, span = spread(points)
    return {
        "written_by": "python3 -m veegrid.analysis.reference_sweeps line (make ref-line); do not edit",
        "corner": CORNER, "code": code,
        "points": [{"vdd_v": volts, "iout_ua": value} for volts, value in points],
        "span_pct": 100 * span / nominal,
        "regulation_pct_per_v": slope_pct_per_v(points, nominal),
    }


def temperature(design, workers):
    header = corners.corner_header(CORNER, ROOT / reference.SHORT_FORM[0])
    code = calibrated_code()
    copied, card = tc_paths(header)
    jobs = {}
    for celsius in TEMPERATURES_C:
        shifted = with_temperature(header, celsius)
        jobs[f"temp_untrimmed_{celsius}"] = (shifted, design, REFERENCE_CODE)
        jobs[f"temp_trimmed_{celsius}"] = (shifted, design, code)
        jobs[f"temp_card_tc_{celsius}"] = (shifted, design, code, copied)
    found = run_points(jobs, workers)

    sweeps = {}
    for kind in ("untrimmed", "trimmed", "card_tc"):
        points = [(celsius, found[f"temp_{kind}_{celsius}"]["iout_ua"]) for celsius in TEMPERATURES_C]
        middle = dict(points)[27]
        low, high, span = spread(points)
        sweeps[kind] = {"code": REFERENCE_CODE if kind == "untrimmed" else code,
                        "points": [{"temp_c": celsius, "iout_ua": value} for celsius, value in points],
                        "span_pct": 100 * span / middle, "box_ppm_per_k": box_ppm_per_k(points),
                        "at_27_ua": middle}
    return {
        "written_by": "python3 -m veegrid.analysis.reference_sweeps temperature (make ref-temp); do not edit",
        "corner": CORNER, "card": card, "sweeps": sweeps,
        "hand": hand_tc(sweeps),
    }


def hand_tc(sweeps):
    """The TC copy against the kit's body at each end of the range: every resistor of the core
    scales by the card's factor, so the current goes as 1 / factor, less VBE's small shift."""
    tc1 = -1.47e-3 - 5e-7 * SHEET_OHM
    tc2 = 2.7e-6
    rows = {}
    kit = {row["temp_c"]: row["iout_ua"] for row in sweeps["trimmed"]["points"]}
    card = {row["temp_c"]: row["iout_ua"] for row in sweeps["card_tc"]["points"]}
    for celsius in (min(TEMPERATURES_C), max(TEMPERATURES_C)):
        expected = 1 / tc_factor(tc1, tc2, celsius)
        rows[str(celsius)] = {"simulated_ratio": card[celsius] / kit[celsius], "hand_ratio": expected}
    return rows


def hand_faults(rows, tolerance=HAND_TC_TOLERANCE):
    return [f"{celsius} C: the TC copy moves the current by {row['simulated_ratio']:.4f} against "
            f"{row['hand_ratio']:.4f} by hand" for celsius, row in rows.items()
            if abs(row["simulated_ratio"] / row["hand_ratio"] - 1) > tolerance]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m veegrid.analysis.reference_sweeps")
    parser.add_argument("step", choices=["line", "temperature"])
    parser.add_argument("--design", default=str(design_file.DEFAULT_PATH))
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--out")
    args = parser.parse_args(argv)
    try:
        design = design_file.load(args.design)
        record = line(design, args.workers) if args.step == "line" else temperature(design, args.workers)
    except (SweepError, reference.ReferenceError, corners.CornerError, reference_probe.ProbeError,
            design_file.DesignError, build.BuildError) as error:
        print(f"veegrid.analysis.reference_sweeps: {error}", file=sys.stderr)
        return 1
    out = Path(args.out) if args.out else (LINE_RECORD if args.step == "line" else TEMP_RECORD)
    out.write_text(json.dumps(record, indent=1) + "\n")
    found = hand_faults(record["hand"]) if args.step == "temperature" else []
    for fault in found:
        print(f"veegrid.analysis.reference_sweeps: {fault}", file=sys.stderr)
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
