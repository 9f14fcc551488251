"""TC of the trim ladders' res_xhigh_po units as ngspice evaluates them, held to the sized TC."""

import argparse
import math
import os
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import design as design_file
from ..blocks import trim_ladder
from . import corners, ngspice
from .figures import FigureError, read_printed

RUNS = corners.ROOT / "build" / "resistor_tc"
TEMPERATURES = (-40, 27, 125)
CORNER_NAMES = {-40: "m40", 27: "27", 125: "125"}
PROCESSES = ("tt", "ss", "ff")
# as in the probe's unit fit: 1 uA with the low end at 0.7 V
CURRENT_A = 1e-6
BOTTOM_V = 0.7
# A unit TC 10 ppm/K away moves the core current at 125 C by about 0.1 % against 27 C, a small
# part of the 1.38 % margin at each end of the trim range.
TOLERANCE_PPM_K = 10.0
# ngspice keeps no tc1 or tc2 for the behavioural body of res_xhigh_po on signoff's lines, only for
# its heads. The kit's other library file applies both, and design review R21 quotes its figures
# for this resistor and current.
R21_WIDTH = 0.69
R21_LENGTH = 20.0
R21_CURRENT_A = 10e-6
OTHER_LIBRARY = Path("sky130A") / "libs.tech" / "ngspice" / "sky130.lib.spice"
RUN_TIMEOUT = 120


class ResistorTcError(RuntimeError):
    pass


def units(design):
    """Width and length of each ladder's unit, by ladder."""
    trim = design.values["trim"]
    return {name: (trim["unit_w_um"], trim_ladder.unit_length(design, name)) for name in trim_ladder.LADDERS}


def sized(design):
    """The TC that each ladder's unit was sized for, in ppm/K."""
    trim = design.values["trim"]
    return {"trim_ladder": trim["unit_tc_ppm_k"], "trim_ladder_r2": trim["r2_unit_tc_ppm_k"]}


def signoff_headers(process):
    """Model lines of signoff's decks at -40, 27 and 125 C for a process and its resistor corner."""
    return {temperature: corners.corner_header(f"{process}_{CORNER_NAMES[temperature]}")
            for temperature in TEMPERATURES}


def other_headers(section="tt", pdk_root=None):
    """Model lines of the kit's other library file at -40, 27 and 125 C."""
    root = Path(pdk_root or os.environ.get("PDK_ROOT", "/nonexistent"))
    library = root / OTHER_LIBRARY
    if not library.is_file():
        raise ResistorTcError(f"no model library at {library}")
    return {temperature: f"* {section} from {library}\n.lib {library} {section}\n.temp {temperature}\n"
            for temperature in TEMPERATURES}


def deck(header, devices):
    """One operating point; devices maps a name to (instance card's model and parameters, current,
    voltage of the low end). Each device carries its current from a source of its own."""
    lines = [header.rstrip("\n"), ".option reltol=1e-7 abstol=1e-15 vntol=1e-9"]
    control = [".control", "set num_threads=1", "op"]
    for name, (card, current_a, bottom_v) in devices.items():
        lines += [f"Vlow_{name} low_{name} 0 {bottom_v:g}", f"I_{name} 0 high_{name} {current_a:g}",
                  f"X_{name} high_{name} low_{name} 0 {card}"]
        control += [f"let v_{name} = v(high_{name}) - v(low_{name})", f"print v_{name}"]
    return "\n".join(lines + control + [".endc", ".end"]) + "\n"


def read(stdout, names):
    """Voltage across each named device; each must be printed once, as a positive number."""
    try:
        values = read_printed(stdout, [f"v_{name}" for name in names])
    except FigureError as error:
        raise ResistorTcError(f"simulator output: {error}") from None
    found = {name: values[f"v_{name}"] for name in names}
    bad = [name for name, value in found.items() if not value > 0]
    if bad:
        raise ResistorTcError(f"simulator output: {', '.join(bad)} not positive")
    return found


def run(folder, text, names):
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    try:
        stdout = ngspice.batch(folder, text, RUN_TIMEOUT)
    except ngspice.NgspiceError as error:
        raise ResistorTcError(str(error)) from None
    return read(stdout, names)


def unit_devices(sizes):
    """Each ladder's unit at R1's current and height; sizes maps a name to (width, length)."""
    return {name: (f"{trim_ladder.RESISTOR} w={width:g} l={length:g}", CURRENT_A, BOTTOM_V)
            for name, (width, length) in sizes.items()}


# the resistor of design review R21's figures, with its low end on ground
R21_DEVICE = {"r21": (f"{trim_ladder.RESISTOR}_{R21_WIDTH:.2f}".replace(".", "p") + f" l={R21_LENGTH:g}",
                      R21_CURRENT_A, 0.0)}


def simulate(headers, devices, folder, workers=1):
    """Voltage across each device at each temperature, one run a temperature."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {temperature: pool.submit(run, Path(folder) / f"t{temperature}", deck(header, devices),
                                            list(devices))
                   for temperature, header in headers.items()}
        return {temperature: future.result() for temperature, future in futures.items()}


def mean_tc_ppm(ohms):
    """TC over the range, (R(125) - R(-40)) / (R(27) 165 K), in ppm/K."""
    missing = [temperature for temperature in TEMPERATURES if temperature not in ohms]
    if missing:
        raise ResistorTcError(f"no resistance at {', '.join(f'{value} C' for value in missing)}")
    values = [ohms[temperature] for temperature in TEMPERATURES]
    if not all(isinstance(value, (int, float)) and math.isfinite(value) and value > 0 for value in values):
        raise ResistorTcError(f"resistances {values} are not all positive numbers")
    low, room, high = values
    return 1e6 * (high - low) / (room * (TEMPERATURES[-1] - TEMPERATURES[0]))


def measure(volts, devices):
    """Resistance at each temperature and the mean TC of each device."""
    result = {}
    for name, (_, current_a, _) in devices.items():
        try:
            ohms = {temperature: volts[temperature][name] / current_a for temperature in TEMPERATURES}
        except KeyError as error:
            raise ResistorTcError(f"{name}: no voltage at {error.args[0]} C") from None
        result[name] = {"ohms": ohms, "tc_ppm_k": mean_tc_ppm(ohms)}
    return result


def faults(measured, sized_tc, tolerance=TOLERANCE_PPM_K, where=""):
    """Units whose TC is more than tolerance from the one they were sized for."""
    problems = []
    for name, expected in sized_tc.items():
        if name not in measured:
            problems.append(f"{where}{name}: no TC measured")
            continue
        tc = measured[name]["tc_ppm_k"]
        if not abs(tc - expected) <= tolerance:
            problems.append(f"{where}{name}: the unit's TC is {tc:.1f} ppm/K, not the {expected:g} ppm/K it was "
                            f"sized for within {tolerance:g} ppm/K")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m veegrid.analysis.resistor_tc")
    parser.add_argument("--design", default=str(design_file.DEFAULT_PATH))
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args(argv)
    try:
        design = design_file.load(args.design)
        devices = {**unit_devices(units(design)), **R21_DEVICE}
        expected = sized(design)
        runs = [(f"signoff {process}", signoff_headers(process), RUNS / process) for process in PROCESSES]
        runs.append(("other tt", other_headers(), RUNS / "other"))
        problems, other = [], []
        print("lines       device           -40 C (ohm)   27 C (ohm)  125 C (ohm)  TC (ppm/K)")
        for label, headers, folder in runs:
            volts = simulate(headers, devices, folder, args.workers)
            measured = measure(volts, devices)
            for name, row in measured.items():
                ohms = row["ohms"]
                print(f"{label:11s} {name:15s} {ohms[-40]:12.2f} {ohms[27]:12.2f} {ohms[125]:12.2f} "
                      f"{row['tc_ppm_k']:11.1f}")
            print(f"{label:11s} r21 at 10 uA: " + ", ".join(f"{volts[temperature]['r21']:.4f} V at {temperature} C"
                                                          for temperature in TEMPERATURES))
            found = faults(measured, expected, where=f"{label}: ")
            (other if label.startswith("other") else problems).extend(found)
    except (ResistorTcError, corners.CornerError, design_file.DesignError) as error:
        print(f"resistor_tc: {error}", file=sys.stderr)
        return 1
    for fault in other:
        print(f"the other library is caught: {fault}")
    for fault in problems:
        print(f"resistor_tc: {fault}", file=sys.stderr)
    if not other:
        print("resistor_tc: the other library's TC passed the check, which must catch it", file=sys.stderr)
    return 1 if problems or not other else 0


if __name__ == "__main__":
    sys.exit(main())
