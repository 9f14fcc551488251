"""Error that pnp_group's emitter wiring adds to the core's delta VBE, from the extracted group
with its wire resistance against the schematic."""

import argparse
import json
import re
import shutil
import sys
from pathlib import Path

from . import corners, ngspice
from .figures import FigureError, read_printed
from .reference_probe import RECORD

ROOT = corners.ROOT
SCHEMATIC = ROOT / "build" / "spice" / "pnp_group.spice"
EXTRACTED = ROOT / "build" / "extracted" / "pnp_group.spice"
RUNS = ROOT / "build" / "emitter_wiring"
CELL = "pnp_group"
PORTS = ["e1", "e8", "vss"]
CORNERS = ("tt_27", "ss_m40", "ff_125")
RUN_TIMEOUT = 120


class WiringError(RuntimeError):
    pass


def subckt(path):
    """The text of pnp_group's subcircuit in a netlist, which must have the cell's ports."""
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"no netlist at {path}")
    text = path.read_text()
    found = re.search(rf"^\.subckt\s+{CELL}\s+(.*)$", text, re.M | re.I)
    if found is None:
        raise WiringError(f"{path}: no .subckt {CELL}")
    if found.group(1).split() != PORTS:
        raise WiringError(f"{path}: .subckt {CELL} has ports {found.group(1)}, not {' '.join(PORTS)}")
    return text


def deck(header, text, current_a):
    """The group with the PTAT current forced into e1 and into e8, as in the core."""
    lines = [header.rstrip("\n"), ".option reltol=1e-7 abstol=1e-15 vntol=1e-9", text.strip(),
             f"Xgroup e1 e8 0 {CELL}", f"I1 0 e1 {current_a:.6g}", f"I8 0 e8 {current_a:.6g}",
             ".control", "set num_threads=1", "op", "let dvbe = v(e1) - v(e8)", "print dvbe", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read(stdout):
    try:
        value = read_printed(stdout, ["dvbe"])["dvbe"]
    except FigureError as error:
        raise WiringError(f"simulator output: {error}") from None
    if not value > 0:
        raise WiringError(f"simulator output: delta VBE {value} V is not positive")
    return value


def run(folder, text):
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    try:
        return read(ngspice.batch(folder, text, RUN_TIMEOUT))
    except ngspice.NgspiceError as error:
        raise WiringError(str(error)) from None


def compare(header, current_a, folder, schematic=SCHEMATIC, extracted=EXTRACTED):
    """Delta VBE of the schematic and of the extracted group, and their difference."""
    drawn = run(Path(folder) / "schematic", deck(header, subckt(schematic), current_a))
    wired = run(Path(folder) / "extracted", deck(header, subckt(extracted), current_a))
    return {"schematic_mv": 1e3 * drawn, "extracted_mv": 1e3 * wired, "wiring_uv": 1e6 * (wired - drawn),
            "wiring_pct": 100 * (wired / drawn - 1)}


def ptat_current(record, corner):
    try:
        value = record["corners"][corner]["ptat_ua"] * 1e-6
    except (KeyError, TypeError) as error:
        raise WiringError(f"the probe's record has no PTAT current at {corner} ({error!r})") from None
    if not value > 0:
        raise WiringError(f"{corner}: PTAT current {value} A is not positive")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m veegrid.analysis.emitter_wiring")
    parser.add_argument("--record", default=str(RECORD))
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    args = parser.parse_args(argv)
    try:
        record = json.loads(Path(args.record).read_text())
        print("corner   PTAT (uA)  schematic (mV)  extracted (mV)  wiring (uV)  wiring (% of delta VBE)")
        for corner in args.corners:
            current = ptat_current(record, corner)
            found = compare(corners.corner_header(corner), current, RUNS / corner)
            print(f"{corner:8s} {1e6 * current:9.3f} {found['schematic_mv']:15.4f} {found['extracted_mv']:15.4f} "
                  f"{found['wiring_uv']:12.2f} {found['wiring_pct']:12.3f}")
    except (OSError, ValueError, WiringError, corners.CornerError) as error:
        print(f"emitter_wiring: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
