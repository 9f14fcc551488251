"""Resistance of a trim ladder netlist at every code, and the checks held against it."""

import argparse
import json
import re
import sys
from pathlib import Path

from ..blocks import trim_ladder
from . import corners, reference_probe
from .reference_probe import ProbeError

CELL = "trim_ladder"
EXTRACTED = corners.ROOT / "build" / "extracted"
RUNS = corners.ROOT / "build" / "ladder"
CORNERS = ("ss_m40", "ff_125")


def subckt_ports(text, cell=CELL):
    found = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", text, re.M | re.I)
    if found is None:
        raise ProbeError(f"the netlist holds no .subckt {cell}")
    return found.group(1).split()


def resistances(netlist, header, codes, segments, bottom_v, current_a, folder, cell=CELL):
    """Ohms from top to bottom at each code: one copy of the ladder for each code, its bottom held
    at bottom_v, current_a forced into its top and its gates driven for the code."""
    path = Path(netlist)
    if not path.is_file():
        raise ProbeError(f"no ladder netlist at {path}")
    text = path.read_text()
    expected = [port.name for port in trim_ladder.ports(segments)]
    ports = subckt_ports(text, cell)
    if ports != expected:
        raise ProbeError(f"{path}: .subckt {cell} has ports {' '.join(ports)}, not {' '.join(expected)}")

    # one copy of the ladder, its gates set for each code in turn
    supply = re.search(r"^\.param vdd=(\S+)\s*$", header, re.M)
    if supply is None:
        raise ProbeError("the model set-up sets no vdd")
    gates = [f"g{bit}" for bit in range(segments)]
    elements = [text.strip(), f"Vbottom low 0 {bottom_v:.6g}", f"Iforce 0 top {current_a:.6g}",
                f"Xladder top low {' '.join(gates)} 0 {cell}"]
    elements += [f"V{gate} {gate} 0 0" for gate in gates]
    control = [".control", "set num_threads=1"]
    names = []
    for code in codes:
        for gate, level in zip(gates, trim_ladder.gate_levels(code, segments, supply.group(1))):
            control.append(f"alter v{gate} = {level}")
        control += ["op", f"let r_{code} = (v(top) - v(low)) / {current_a:.6g}", f"print r_{code}"]
        names.append(f"r_{code}")
    deck = "\n".join([header.rstrip("\n"), ".option reltol=1e-7 abstol=1e-15 vntol=1e-9"] + elements
                      + control + [".endc", ".end"]) + "\n"
    values = reference_probe.run(folder, deck, names)
    return {code: values[f"r_{code}"] for code in codes}


def operating_point(record, corner, cell=CELL):
    """Bottom voltage and current of a ladder in the core at a corner of the probe's record, at
    the code that the corner trims to: R1 from the Q8 emitters with the PTAT current, R2 from vss
    with the branch current less the PTAT current."""
    try:
        row = record["corners"][corner]
        ptat = row["ptat_ua"] * 1e-6
        branch = record["core_current_ua"] * 1e-6 * (1 + row["trimmed_error_pct"] / 100)
        bottom = row["r1_bottom_v"]
    except (KeyError, TypeError) as error:
        raise ProbeError(f"the probe's record has no operating point at {corner} ({error!r})") from None
    if not branch > ptat > 0:
        raise ProbeError(f"{corner}: PTAT current {ptat:.4g} A does not lie between 0 and the branch's {branch:.4g} A")
    if cell == "trim_ladder":
        return bottom, ptat
    if cell == "trim_ladder_r2":
        return 0.0, branch - ptat
    raise ProbeError(f"no ladder {cell} in the core")


def unit_resistance(header, width, length, bottom_v, current_a, folder):
    """One unit of the ladder's geometry at the ladder's current and voltage."""
    elements = [f"Vbottom low 0 {bottom_v:.6g}", f"Iforce 0 high {current_a:.6g}",
                f"Xunit low high 0 {trim_ladder.RESISTOR} w={width:g} l={length:g}"]
    values = reference_probe.run(folder, *reference_probe.op_deck(
        header, elements, {"r_unit": f"(v(high) - v(low)) / {current_a:.6g}"}))
    return values["r_unit"]


def count_faults(found, unit, base, tolerance):
    """Codes whose resistance is not base + code units within tolerance."""
    faults = []
    for code, ohms in sorted(found.items()):
        counted = ohms / unit
        if abs(counted / (base + code) - 1) > tolerance:
            faults.append(f"code {code}: {counted:.2f} units, not {base + code} within {tolerance:.0%}")
    return faults


def monotonic_faults(found):
    codes = sorted(found)
    return [f"code {high} ({found[high]:.1f} ohm) is not above code {low} ({found[low]:.1f} ohm)"
            for low, high in zip(codes, codes[1:]) if not found[high] > found[low]]


def step_faults(found, limit_pct):
    """Steps between neighbouring codes that are larger than limit_pct of the lower resistance."""
    codes = sorted(found)
    faults = []
    for low, high in zip(codes, codes[1:]):
        if high != low + 1:
            raise ProbeError(f"steps need neighbouring codes, got {low} and {high}")
        step = 100 * (found[high] / found[low] - 1)
        if step > limit_pct:
            faults.append(f"step {low} to {high} is {step:.3f} %, above {limit_pct} %")
    return faults


def largest_step_pct(found):
    codes = sorted(found)
    return max(100 * (found[high] / found[low] - 1) for low, high in zip(codes, codes[1:]))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m veegrid.analysis.ladder",
                                     description="Each extracted ladder at every code where it sits in the core.")
    parser.add_argument("--record", default=str(reference_probe.RECORD))
    parser.add_argument("--extracted", default=str(EXTRACTED))
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    args = parser.parse_args(argv)
    faults = []
    try:
        record = json.loads(Path(args.record).read_text())
        segments = record["ladder"]["segments"]
        print("ladder          corner   bottom (V)  current (uA)  code 0 (ohm)  code 15 (ohm)  largest step (%)")
        for cell in trim_ladder.LADDERS:
            for corner in args.corners:
                bottom, current = operating_point(record, corner, cell)
                found = resistances(Path(args.extracted) / f"{cell}.spice", corners.corner_header(corner),
                                    range(1 << segments), segments, bottom, current, RUNS / f"{cell}_{corner}", cell)
                print(f"{cell:15s} {corner:8s} {bottom:10.4f} {1e6 * current:13.4f} {found[0]:13.1f} "
                      f"{found[max(found)]:14.1f} {largest_step_pct(found):17.3f}")
                faults += [f"{cell} at {corner}: {fault}" for fault in
                           monotonic_faults(found) + step_faults(found, reference_probe.STEP_LIMIT_PCT)]
    except (OSError, ValueError, KeyError, ProbeError, corners.CornerError) as error:
        print(f"ladder: {error!r}", file=sys.stderr)
        return 1
    for fault in faults:
        print(f"ladder: {fault}", file=sys.stderr)
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
