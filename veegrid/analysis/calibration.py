"""ref80u trimmed by veegrid.calibrate at the corners of the short form and at mismatch samples at
tt_27, on the schematic netlists with signoff's model lines (doc/reference.md, Calibration).

    python3 -m veegrid.analysis.calibration target   writes ref80u.target_ua into the sizing file
    python3 -m veegrid.analysis.calibration table    writes doc/calibration_run.json

The delivered current is trimmed to ref80u.target_ua, the reference current over cc_mirror's mean
ratio. Each reading is the static solution of reference.static_deck at one code, and carries the
threshold shifts (delvto) that the mismatch draw gave four devices as its fingerprint.
"""

import argparse
import json
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import build
from .. import design as design_file
from ..calibrate import CalibrationError, Reading, Trim, calibrate, residual_faults
from . import corners, reference, reference_probe

ROOT = corners.ROOT
RUNS = ROOT / "build" / "calibration"
RECORD = ROOT / "doc" / "calibration_run.json"
SAMPLE_CORNER = "tt_27"
GMIN_OVERFLOW = re.compile(r"^Error: \S+, \S+ out of range for \^$", re.M)
SAMPLES = 10
# the corners whose currents lie nearest the ends of the ladder (design review R2)
BRACKET_CORNERS = ("ss_m40", "ff_m40", "ff_125")
TARGET_DIGITS = 3

# devices whose threshold shift fingerprints a mismatch draw: the core's two pfet units and the
# amplifier's pair
DRAW_DEVICES = {"mca": reference.PFET_ID, "mcb": reference.PFET_ID, "mi1": reference.NFET_ID,
                "mi2": reference.NFET_ID}


def draw_measures():
    return {f"delvto_{name}_uv": f"1e6 * {pattern.format(name=name, field='delvto')}"
            for name, pattern in DRAW_DEVICES.items()}


def trim_of(design):
    """The drawn ladder: code c puts base + c units in series (trim_ladder)."""
    return Trim(design["trim.base_units"], design["trim.segments"], 1)


def target_of(design):
    return design["ref80u.target_ua"] * 1e-6


def reading(folder, header, design, code):
    """The delivered current at code, as a Reading, and every value the deck printed. An overflow
    of a resistor body's power term while ngspice steps gmin is let pass when the stepping then
    completes; the working-point check still judges the solution it reached."""
    extra = draw_measures()
    deck, names = reference.static_deck(header, design, code, extra=extra)
    values, stdout = reference.run(folder, deck, names, harmless=GMIN_OVERFLOW)
    output = (Path(folder) / "run.out").read_text()
    if GMIN_OVERFLOW.search(output) and "True gmin stepping completed" not in output:
        raise CalibrationError(f"{folder}: gmin stepping overflowed and did not complete")
    values = reference.working_point(folder, values)
    return Reading(1e-6 * values["iout_ua"], tuple(values[name] for name in extra)), values


def trim_one(name, header, design):
    """One calibration: every code it read, with the values printed there."""
    seen = {}

    def simulate(code):
        found, values = reading(RUNS / f"{name}_{code:02d}", header, design, code)
        seen[code] = values
        return found

    result = calibrate(simulate, trim_of(design), target_of(design))
    return result, seen


def target_current(design):
    """The current that ref80u is trimmed to, in uA: the reference current over cc_mirror's mean
    ratio."""
    return round(design["dac.reference_current_ua"] / reference.mirror_ratio(), TARGET_DIGITS)


def hand_check(design, result, seen):
    """The trimmed current at tt_27 against the core's equation with the probe's unit resistances,
    at the calibrated code and at each other code read."""
    unit = reference.unit_resistance()
    ratio = design["ref80u.output_units"]
    rows = {}
    for code, values in sorted(seen.items()):
        hand = reference.hand_current(design, code, values["vbe_v"], 27.0, unit, ratio)
        rows[code] = {"hand_ua": 1e6 * hand, "simulated_ua": values["iout_ua"], "vbe_v": values["vbe_v"]}
    faults = reference.hand_faults({code: 1e-6 * row["simulated_ua"] for code, row in rows.items()},
                                   {code: 1e-6 * row["hand_ua"] for code, row in rows.items()})
    return {str(code): row for code, row in rows.items()}, faults


def bracket(design, workers, config=reference.SHORT_FORM, samples=SAMPLES):
    """Codes 0 and 15 at the extreme corners over mismatch samples (design review R2 and R13): the
    least current at code 0 and the greatest at code 15 against the target."""
    last = trim_of(design).codes - 1
    jobs = {}
    for corner in BRACKET_CORNERS:
        for index, header in enumerate(corners.sample_headers(corner, samples, ROOT / config[0]), start=1):
            for code in (0, last):
                jobs[f"bracket_{corner}_{index}_{code:02d}"] = (header, code)

    def one(item):
        name, (header, code) = item
        return name, reading(RUNS / name, header, design, code)[0].current

    with ThreadPoolExecutor(max_workers=workers) as pool:
        found = dict(pool.map(one, jobs.items()))
    target = target_of(design)
    rows = {}
    for corner in BRACKET_CORNERS:
        lowest_top = min(current for name, current in found.items() if name.startswith(f"bracket_{corner}_")
                         and name.endswith("_00"))
        highest_bottom = max(current for name, current in found.items() if name.startswith(f"bracket_{corner}_")
                             and name.endswith(f"_{last:02d}"))
        rows[corner] = {"samples": samples, "code_0_least_ua": 1e6 * lowest_top,
                        f"code_{last}_greatest_ua": 1e6 * highest_bottom,
                        "margin_above_pct": 100 * (lowest_top / target - 1),
                        "margin_below_pct": 100 * (1 - highest_bottom / target)}
    return rows


def bracket_faults(rows):
    """Each corner where the ladder's ends do not bracket the target in every sample."""
    return [f"{corner}: codes 0 and 15 do not bracket the target ({row['margin_above_pct']:+.2f} % above, "
            f"{row['margin_below_pct']:+.2f} % below)"
            for corner, row in rows.items() if row["margin_above_pct"] <= 0 or row["margin_below_pct"] <= 0]


def table(design, workers, config=reference.SHORT_FORM, samples=SAMPLES):
    headers = reference.headers_for(config)
    jobs = dict(headers)
    drawn = corners.sample_headers(SAMPLE_CORNER, samples, ROOT / config[0])
    jobs.update({f"{SAMPLE_CORNER}_sample_{index}": header for index, header in enumerate(drawn, start=1)})

    def one(item):
        name, header = item
        return name, trim_one(name, header, design)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        found = dict(pool.map(one, jobs.items()))

    results = {name: result for name, (result, _) in found.items()}
    record = {
        "written_by": "python3 -m veegrid.analysis.calibration table (make calibration); do not edit",
        "config": config[0],
        "target_ua": design["ref80u.target_ua"],
        "trim": {"base_units": design["trim.base_units"], "segments": design["trim.segments"]},
        "calibrations": {},
    }
    for name, (result, seen) in found.items():
        row = result.as_dict()
        row["current_ua"] = 1e6 * row.pop("current")
        row["target_ua"] = 1e6 * row.pop("target")
        row["runs"] = [[code, 1e6 * current] for code, current in row["runs"]]
        draws = {tuple(values[key] for key in draw_measures()) for values in seen.values()}
        row["draw"] = {key: seen[result.runs[0][0]][key] for key in draw_measures()}
        row["draws_equal"] = len(draws) == 1
        record["calibrations"][name] = row
    if SAMPLE_CORNER in found:
        record["hand"], record["hand_faults"] = hand_check(design, *found[SAMPLE_CORNER])
    record["bracket"] = bracket(design, workers, config, samples)
    record["faults"] = residual_faults(results) + record.get("hand_faults", []) + bracket_faults(record["bracket"])
    return record


def faults(record):
    found = list(record["faults"])
    found += [f"{name}: its runs had different mismatch draws"
              for name, row in record["calibrations"].items() if not row["draws_equal"]]
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m veegrid.analysis.calibration")
    parser.add_argument("step", choices=["target", "table"])
    parser.add_argument("--design", default=str(design_file.DEFAULT_PATH))
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--out", default=str(RECORD))
    args = parser.parse_args(argv)
    try:
        design = design_file.load(args.design)
        if args.step == "target":
            value = target_current(design)
            design_file.update(args.design, {"ref80u.target_ua": value})
            print(f"ref80u.target_ua = {value}")
            return 0
        record = table(design, args.workers, samples=args.samples)
    except (CalibrationError, reference.ReferenceError, corners.CornerError, reference_probe.ProbeError,
            design_file.DesignError, build.BuildError) as error:
        print(f"veegrid.analysis.calibration: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(json.dumps(record, indent=1) + "\n")
    found = faults(record)
    for fault in found:
        print(f"veegrid.analysis.calibration: {fault}", file=sys.stderr)
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
