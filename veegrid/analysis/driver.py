"""Transient bench of the extracted synchronized driver loaded by an MSB switch pair: the crossing
point of the switch drive, the delay from clk to the crossing and the skew between the outputs."""

import argparse
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import design as design_file
from ..blocks.logic import DRIVER
from ..netlist import NFET
from . import corners
from .figures import FigureError, agreement
from .logic import extract, instance, ports_of
from .logic import run as simulate

ROOT = Path(__file__).resolve().parent.parent.parent
RUNS = ROOT / "build" / "driver_bench"
CONFIG = "signoff/dac10_ci.toml"
LOGIC_RUN = ROOT / "doc" / "logic_run.json"
CORNERS = ["tt_27", "ss_m40", "ff_125"]

SUPPLY_V = 1.8
HALF_PERIOD_NS = 2.5
EDGE_NS = 0.1
MAX_STEP_PS = 2
LEVEL_MARGIN = 0.1
PROBES = ("clk", "inp", "inn", "tail")

# clk starts high, so the latch loads d = 0 at the operating point; d changes on each falling
# edge and is held while clk is high (R15)
CLOCK = [1, 0, 1, 0, 1]
DATA = [0, 1, 1, 0, 0]

# the two rising edges of clk that pass a new d, and the output that rises on each
EDGES = {"d_rises": (2, "inp", "inn"), "d_falls": (4, "inn", "inp")}

# the tail may fall by the cascode's saturation margin at the crossing, and no further
CASCODE_MARGIN_V = 0.1

# the ngspice crossing time may differ from the interpolated one by this much
CROSS_CHECK_PS = 2.0
HAND_TOLERANCE = 0.25


@dataclass(frozen=True)
class Load:
    """The MSB switch pair: unit_cell's M3 scaled to the MSB's units, one finger a unit."""

    units: int
    finger_w_um: float
    l_um: float
    tail_ua: float
    drain_v: float

    @property
    def w_um(self):
        return self.units * self.finger_w_um


def load_of(design):
    units = 1 << (design["dac.bits"] - design["dac.thermometer_bits"])
    return Load(units, design["unit_cell.switch_w_um"], design["unit_cell.switch_l_um"],
                units * design["dac.lsb_current_ua"], design["dac.lowest_output_v"])


# stimulus and deck

def source(name, node, levels, supply=SUPPLY_V):
    """A source that holds each level for one half period, with edges of EDGE_NS at its ends."""
    points = [f"0 {levels[0] * supply:g}"]
    for step, (before, after) in enumerate(zip(levels, levels[1:]), start=1):
        start = step * HALF_PERIOD_NS
        points += [f"{start:g}n {before * supply:g}", f"{start + EDGE_NS:g}n {after * supply:g}"]
    return f"V{name} {node} 0 pwl({' '.join(points)})"


def deck(header, netlists, load):
    """clk and d each through two unit inverters into the driver, whose outputs drive the gates of
    the switch pair; the pair's drains sit at the lowest output voltage and its tail draws the
    MSB current."""
    driver_ports = ports_of(netlists[DRIVER], DRIVER)
    inverter_ports = ports_of(netlists["inverter"], "inverter")
    stop_ns = len(CLOCK) * HALF_PERIOD_NS
    lines = ["* synchronized driver loaded by an MSB switch pair", header.rstrip()]
    lines += [f".include {Path(path).resolve()}" for path in netlists.values()]
    lines += [f"Vsupply vddd 0 {SUPPLY_V:g}", source("clock", "clock", CLOCK), source("data", "data", DATA)]
    for name, first, last in (("clock", "clock", "clk"), ("data", "data", "d")):
        lines.append(instance(f"{name}_1", "inverter", inverter_ports,
                              {"a": first, "y": f"{name}_n", "vddd": "vddd", "vss": "0"}))
        lines.append(instance(f"{name}_2", "inverter", inverter_ports,
                              {"a": f"{name}_n", "y": last, "vddd": "vddd", "vss": "0"}))
    lines.append(instance("driver", DRIVER, driver_ports,
                          {"d": "d", "clk": "clk", "inp": "inp", "inn": "inn", "vddd": "vddd", "vss": "0"}))
    for name, gate, drain in (("M3", "inp", "outp"), ("M4", "inn", "outn")):
        lines.append(f"X{name} {drain} {gate} tail 0 {NFET} w={load.w_um:g} l={load.l_um:g} nf={load.units}")
        lines.append(f"V{drain} {drain} 0 {load.drain_v:g}")
    lines.append(f"Itail tail 0 {load.tail_ua:g}u")

    # two static copies of the pair, one switch on and both on, for the designed crossing
    for copy, gates in (("one", ("vddd", "0")), ("both", ("vddd", "vddd"))):
        for name, gate, drain in zip(("M3", "M4"), gates, ("outp", "outn")):
            lines.append(f"X{name}_{copy} {drain} {gate} tail_{copy} 0 {NFET} w={load.w_um:g} l={load.l_um:g} "
                         f"nf={load.units}")
        lines.append(f"Itail_{copy} tail_{copy} 0 {load.tail_ua:g}u")

    lines += [".option method=gear", f".tran 1p {stop_ns:g}n 0 {MAX_STEP_PS}p", ".control", "set num_threads=1", "run",
              "set wr_singlescale", "set wr_vecnames",
              f"wrdata waves.txt {' '.join(f'v({probe})' for probe in PROBES)}"]
    lines += [f"meas tran tail_{copy}_v find v(tail_{copy}) at={HALF_PERIOD_NS:g}n" for copy in ("one", "both")]

    # ngspice's own crossing times, a check on the interpolation below
    for name, (step, rising, falling) in EDGES.items():
        start = step * HALF_PERIOD_NS
        lines += [f"meas tran {name}_cross_s when v({rising})=v({falling}) cross=1 from={start:g}n "
                  f"to={start + HALF_PERIOD_NS:g}n",
                  f"let {name}_cross_ps = {name}_cross_s * 1e12", f"print {name}_cross_ps"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# measurement

def read_waves(path, probes=PROBES):
    """Time and each probe from a wrdata file with one time column and a header of names."""
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"no waveforms at {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise FigureError(f"{path} is empty")
    names = lines[0].split()
    wanted = ["time"] + [f"v({probe})" for probe in probes]
    if [name.lower() for name in names] != wanted:
        raise FigureError(f"{path} holds {' '.join(names)}, not {' '.join(wanted)}")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise FigureError(f"{path} holds a value that is not a number") from None
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != len(wanted):
        raise FigureError(f"{path} does not hold {len(wanted)} columns of at least two points")
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) <= 0):
        raise FigureError(f"{path}: the time does not rise point by point, or a value is not finite")
    return {"time": table[:, 0], **{probe: table[:, index + 1] for index, probe in enumerate(probes)}}


def passing(time, wave, level, start, rising=True):
    """The first time after start at which wave passes level upward (or downward), interpolated."""
    offset = wave - level if rising else level - wave
    after = np.nonzero((time[1:] > start) & (offset[:-1] <= 0) & (offset[1:] > 0))[0]
    if not after.size:
        raise FigureError(f"never passes {level:g} V {'up' if rising else 'down'} after {start * 1e9:.3f} ns")
    index = after[0]
    share = -offset[index] / (offset[index + 1] - offset[index])
    return float(time[index] + share * (time[index + 1] - time[index]))


def value_at(time, wave, at):
    return float(np.interp(at, time, wave))


def edge(waves, start, end, rising, falling, supply=SUPPLY_V):
    """Figures of one transition of the outputs after the rising clk edge that follows start, up to
    end: crossing voltage, clk to crossing, skew of the falling output's mid-supply time behind the
    rising output's, and the tail's fall from where it stood at start."""
    time = waves["time"]
    high, low = supply * (1 - LEVEL_MARGIN), supply * LEVEL_MARGIN

    def at_level(name, at, wanted):
        volts = value_at(time, waves[name], at)
        if (volts > low) if wanted == 0 else (volts < high):
            raise FigureError(f"{name} is {volts:.3f} V at {at * 1e9:.3f} ns, not at level {wanted}")

    # held from the last edge
    at_level(rising, start, 0)
    at_level(falling, start, 1)

    clock = passing(time, waves["clk"], supply / 2, start)
    try:
        cross = passing(time, waves[rising] - waves[falling], 0.0, clock)
    except FigureError:
        raise FigureError(f"{rising} and {falling} do not cross between {start * 1e9:.3f} and {end * 1e9:.3f} ns") from None
    if cross > end:
        raise FigureError(f"{rising} and {falling} cross at {cross * 1e9:.3f} ns, after {end * 1e9:.3f} ns")

    # settled before the next edge
    at_level(rising, end, 1)
    at_level(falling, end, 0)

    mid_rise = passing(time, waves[rising], supply / 2, clock)
    mid_fall = passing(time, waves[falling], supply / 2, clock, rising=False)
    window = (time >= start) & (time <= end)
    return {
        "crossing_v": value_at(time, waves[rising], cross),
        "clk_to_crossing_ps": (cross - clock) * 1e12,
        "skew_ps": (mid_fall - mid_rise) * 1e12,
        "clk_to_rise_ps": (mid_rise - clock) * 1e12,
        "tail_fall_mv": (value_at(time, waves["tail"], start) - float(np.min(waves["tail"][window]))) * 1e3,
        "cross_ps": cross * 1e12,
    }


def designed_crossing(tail_one, tail_both, supply=SUPPLY_V):
    """The lowest crossing at which the tail, with half the current in each switch, stays within
    the cascode's margin of where one switch holds it with the whole current."""
    return supply - CASCODE_MARGIN_V - (tail_both - tail_one)


def measure(waves, printed=None):
    """Both transitions of a run; printed holds ngspice's crossing times in ps, which must agree."""
    found = {}
    for name, (step, rising, falling) in EDGES.items():
        start = step * HALF_PERIOD_NS * 1e-9
        # the clk edge itself starts at start, so the held check looks a little before it
        figures = edge(waves, start - EDGE_NS * 1e-9, start + HALF_PERIOD_NS * 1e-9, rising, falling)
        if printed is not None:
            other = printed[f"{name}_cross_ps"]
            if abs(other - figures["cross_ps"]) > CROSS_CHECK_PS:
                raise FigureError(f"{name}: ngspice puts the crossing at {other:.1f} ps, the waveforms at "
                                  f"{figures['cross_ps']:.1f} ps")
        del figures["cross_ps"]
        found[name] = figures
    return found


# hand check

def hand_rise_ps(delays, design, load, edge_name):
    """clk to the rising output's mid-supply time from the logic study at the same corner, each stage's
    delay scaled with its load against the fan-out of four that the study drove: the latch's leading
    edge into the output inverter's gates, then the unit inverter's rise at the output inverter's
    electrical effort."""
    leading = {"d_rises": "latch_qn_fall_ps", "d_falls": "latch_q_fall_ps"}[edge_name]
    unit_n, unit_p = design["logic.nfet_w_um"], design["logic.pfet_w_um"]
    fanout = 4 * (unit_n + unit_p)
    latch_load = (design["driver.output_nfet_w_um"] + design["driver.output_pfet_w_um"]) / fanout
    output_effort = (load.w_um / design["driver.output_pfet_w_um"]) / (fanout / unit_p)
    return delays[leading] * latch_load + delays["inverter_rise_ps"] * output_effort


def hand_check(found, delays, design, load, tolerance=HAND_TOLERANCE):
    """Ratio of each measured clk-to-rise delay to its hand value; raises outside 1 +- tolerance."""
    ratios = {}
    for edge_name, figures in found.items():
        expected = hand_rise_ps(delays, design, load, edge_name)
        try:
            ratios[edge_name] = agreement(figures["clk_to_rise_ps"], expected, tolerance)
        except FigureError as error:
            raise FigureError(f"{edge_name}: clk to the rising output: {error}") from None
    return ratios


# runs

def run(folder, text):
    """One ngspice run in its own folder: the designed crossing and the figures of both transitions."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # waveforms left by an earlier run must never stand in for this one's
    (folder / "waves.txt").unlink(missing_ok=True)
    printed = simulate(text, [f"{name}_cross_ps" for name in EDGES] + ["tail_one_v", "tail_both_v"], folder)
    try:
        found = measure(read_waves(folder / "waves.txt"), printed)
    except FigureError as error:
        raise FigureError(f"{folder}: {error}") from None
    return designed_crossing(printed["tail_one_v"], printed["tail_both_v"]), found


def bench(design, workers, names=CORNERS):
    netlists = extract([DRIVER, "inverter"])
    load = load_of(design)

    # one signoff sim at a time, since each empties the same folder
    headers = {name: corners.corner_header(name, ROOT / CONFIG) for name in names}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {name: pool.submit(run, RUNS / name, deck(headers[name], netlists, load)) for name in names}
        return load, {name: future.result() for name, future in futures.items()}


def study(design, workers, out):
    """Runs the bench, writes its record, and returns the corners whose crossing lies below the
    designed one."""
    load, found = bench(design, workers)
    delays = json.loads(LOGIC_RUN.read_text())["corners"]
    record = {"written_by": "python3 -m veegrid.analysis.driver (make driver-bench); do not edit",
              "switch": {"w_um": load.w_um, "l_um": load.l_um, "fingers": load.units},
              "tail_ua": load.tail_ua, "drain_v": load.drain_v, "cascode_margin_v": CASCODE_MARGIN_V,
              "corners": {}}
    low = []
    for name, (designed, edges) in found.items():
        ratios = hand_check(edges, delays[name], design, load)
        entry = {"designed_crossing_v": round(designed, 3)}
        for edge_name, figures in edges.items():
            entry[edge_name] = {key: round(value, 3 if key == "crossing_v" else 1) for key, value in figures.items()}
            entry[edge_name]["hand_rise_ps"] = round(hand_rise_ps(delays[name], design, load, edge_name), 1)
            print(f"{name} {edge_name}: crossing {figures['crossing_v']:.3f} V (designed {designed:.3f} V), clk to "
                  f"crossing {figures['clk_to_crossing_ps']:.0f} ps, skew {figures['skew_ps']:.0f} ps, tail falls "
                  f"{figures['tail_fall_mv']:.0f} mV, clk to rise {figures['clk_to_rise_ps']:.0f} ps, "
                  f"{ratios[edge_name]:.2f} times the hand value")
            if figures["crossing_v"] < designed:
                low.append(f"{name} {edge_name}")
        record["corners"][name] = entry
    Path(out).write_text(json.dumps(record, indent=1) + "\n")
    return low


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m veegrid.analysis.driver")
    parser.add_argument("--design", default=str(design_file.DEFAULT_PATH))
    parser.add_argument("--workers", type=int, default=len(CORNERS))
    parser.add_argument("--json", default=str(ROOT / "doc" / "driver_run.json"))
    args = parser.parse_args(argv)
    try:
        low = study(design_file.load(args.design), args.workers, args.json)
    except (FigureError, corners.CornerError, design_file.DesignError) as error:
        print(f"veegrid.analysis.driver: {error}", file=sys.stderr)
        return 1
    if low:
        print(f"veegrid.analysis.driver: below the designed crossing: {', '.join(low)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
