"""Transistor-level runs of the extracted switch matrix: the state of every cell at the 64 MSB codes
against the code check, and the settling of the decoded data before each latch opens."""

import argparse
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import design as design_file
from ..blocks import decoder, switch_matrix, tiler
from ..checks import codes as code_check
from . import corners
from .driver import passing, read_waves
from .figures import FigureError
from .logic import instance, ports_of
from .ngspice import NgspiceError, batch

ROOT = Path(__file__).resolve().parent.parent.parent
CONFIG = "signoff/dac10_ci.toml"
EXTRACTED = ROOT / "build" / "extracted" / f"{switch_matrix.NAME}.spice"
RUNS = {"codes": ROOT / "build" / "matrix_codes", "settle": ROOT / "build" / "matrix_settle"}
CORNERS = {"codes": "tt_27", "settle": "ss_m40"}
RUN_TIMEOUT = 7200

SUPPLY_V = 1.8
LEVEL_MARGIN = 0.1

# the outp current at each MSB code may differ from the hand value by this share of it, or of one
# MSB cell's current at code 0
CURRENT_TOLERANCE = 0.03

PERIOD_NS = 5.0
EDGE_NS = 0.1
MAX_STEP_PS = 10


class MatrixError(FigureError):
    pass


@dataclass(frozen=True)
class Bench:
    seg: int
    lsb_ua: float
    load_ohm: float
    vb2_v: float

    @property
    def binary(self):
        return tiler.BITS - self.seg

    @property
    def msb_ua(self):
        return (1 << self.binary) * self.lsb_ua


def bench_of(design, seg=None):
    seg = design["dac.thermometer_bits"] if seg is None else seg
    return Bench(seg, design["dac.lsb_current_ua"], design["dac.load_ohm"], design["bench.cascode_bias_v"])


# the extracted netlist

def nodes_of(path):
    """Every net name that the flat extracted netlist uses, lower case."""
    path = Path(path)
    if not path.is_file():
        raise MatrixError(f"no extracted netlist at {path}; run signoff extract {CONFIG} {switch_matrix.NAME}")
    found = set()
    for line in path.read_text().replace("\n+", " ").splitlines():
        words = line.split()
        if words and not words[0].startswith(("*", ".")):
            found |= {word.lower() for word in words[1:] if "=" not in word}
    return found


def node(nodes, *parts):
    """The extracted name of a net: the flat extraction joins the schematic's instance path with
    underscores (xcell5/inp becomes xcell5_inp)."""
    name = "_".join(parts).lower()
    if name not in nodes:
        raise MatrixError(f"the extracted netlist has no net {name}")
    return name


def cell_names(seg):
    _, _, binary = decoder.split(seg)
    return [f"cell{k}" for _, _, k in switch_matrix.grid(seg)] + [f"bit{bit}" for bit in range(binary)]


def clock_of(seg):
    """The latch clock line of each switch cell."""
    found = {f"cell{k}": f"clk{row}" for row, _, k in switch_matrix.grid(seg)}
    found.update({f"bit{bit}": "clkb" for bit in range(decoder.split(seg)[2])})
    return found


def bench_lines(header, netlist, ports, bench, clock):
    """The matrix with its supplies, loads, bias and current sinks; clock is the source line of clk."""
    lines = [f"* {switch_matrix.NAME} bench", header.rstrip(), f".include {Path(netlist).resolve()}",
             f"Vvddd vddd 0 {SUPPLY_V:g}", f"Vvdda vdda 0 {SUPPLY_V:g}",
             f"Routp vdda outp {bench.load_ohm:g}", f"Routn vdda outn {bench.load_ohm:g}",
             f"Vvb2 vb2 0 {bench.vb2_v:g}", clock]
    pins = {port: port for port in ports}
    pins["vss"] = "0"
    for _, _, k in switch_matrix.grid(bench.seg):
        lines.append(f"Ik{k} k{k} 0 {bench.msb_ua:g}u")
    for bit in range(bench.binary):
        lines.append(f"Ib{bit} b{bit} 0 {(1 << bit) * bench.lsb_ua:g}u")
    lines.append(instance("dut", switch_matrix.NAME, ports, pins))
    return lines


# codes: one operating point at each MSB code with the binary bits low

def msb_codes(seg):
    return [value << (tiler.BITS - seg) for value in range(1 << seg)]


def codes_deck(header, netlist, bench, nodes):
    """The deck, and the vectors that each operating point writes to codes.txt."""
    ports = ports_of(netlist, switch_matrix.NAME)
    lines = bench_lines(header, netlist, ports, bench, f"Vclk clk 0 {SUPPLY_V:g}")
    lines += [f"Vd{bit} d{bit} 0 0" for bit in range(tiler.BITS)]
    vectors = ["v(outp)", "v(outn)"]
    for name in cell_names(bench.seg):
        vectors += [f"v(xdut.{node(nodes, 'x' + name, drive)})" for drive in ("inp", "inn")]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set appendwrite"]
    previous = 0
    for code in msb_codes(bench.seg):
        for bit in range(tiler.BITS):
            if (code ^ previous) >> bit & 1:
                lines.append(f"alter vd{bit} dc = {SUPPLY_V * ((code >> bit) & 1):g}")
        previous = code
        lines += ["op", f"wrdata codes.txt {' '.join(vectors)}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), vectors


def read_points(path, vectors, count):
    """count operating points from a wrdata file written once a point with appendwrite: a header
    naming the vectors after the scale, then one row of values, for each point."""
    path = Path(path)
    if not path.is_file():
        raise MatrixError(f"no operating points at {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) != 2 * count:
        raise MatrixError(f"{path} holds {len(lines)} lines, not a header and a row for each of {count} points")
    points = []
    for index in range(count):
        header, row = lines[2 * index], lines[2 * index + 1]
        if [name.lower() for name in header[1:]] != vectors:
            raise MatrixError(f"{path}: point {index} names {' '.join(header[1:])}, not the vectors asked for")
        try:
            values = [float(word) for word in row]
        except ValueError:
            raise MatrixError(f"{path}: point {index} holds a value that is not a number") from None
        if len(values) != len(header) or not all(np.isfinite(values)):
            raise MatrixError(f"{path}: point {index} does not hold one finite value for each vector")
        points.append(dict(zip(vectors, values[1:])))
    return points


def state(inp, inn, supply=SUPPLY_V):
    """1 with inp high and inn low, 0 the other way, None when either stands off its rail."""
    low, high = LEVEL_MARGIN * supply, (1 - LEVEL_MARGIN) * supply
    if inp >= high and inn <= low:
        return 1
    if inp <= low and inn >= high:
        return 0
    return None


def spice_states(points, nodes_of_cell):
    """The on cells of each point, by name, and the cells undecided there."""
    table, undecided = [], []
    for point in points:
        on, open_cells = set(), []
        for name, (inp, inn) in nodes_of_cell.items():
            level = state(point[inp], point[inn])
            if level is None:
                open_cells.append(f"{name} (inp {point[inp]:.3f} V, inn {point[inn]:.3f} V)")
            elif level:
                on.add(name)
        table.append(on)
        undecided.append(open_cells)
    return table, undecided


def agreement_faults(codes, spice_table, undecided, logic_table):
    """Each code at which a cell's state in ngspice differs from the code check's, or is undecided."""
    faults = []
    for code, on, open_cells in zip(codes, spice_table, undecided):
        if open_cells:
            faults.append(f"code {code}: undecided in ngspice: {', '.join(open_cells)}")
        for name in sorted((on ^ logic_table[code]) - {cell.split()[0] for cell in open_cells}):
            where = "ngspice" if name in on else "the code check"
            faults.append(f"code {code}: {name} is on in {where} alone")
    return faults


def current_faults(codes, points, bench):
    """The outp current at each MSB code against the hand value, code x the MSB cell's current."""
    faults = []
    for code, point in zip(codes, points):
        value = code >> bench.binary
        expected = value * bench.msb_ua
        measured = (SUPPLY_V - point["v(outp)"]) / bench.load_ohm * 1e6
        if abs(measured - expected) > CURRENT_TOLERANCE * max(expected, bench.msb_ua):
            faults.append(f"code {code}: outp carries {measured:.1f} uA, the hand value is {value} x "
                          f"{bench.msb_ua:g} uA = {expected:.1f} uA")
    return faults


def logic_table(seg, netlist=code_check.NETLIST):
    """The code check's on cells at each MSB code, from the schematic netlist at seg."""
    report, _, table = code_check.check(netlist, seg, msb_codes(seg))
    faults = report.faults()
    if faults:
        raise MatrixError(f"the code check fails on {netlist}: " + "; ".join(faults))
    return table


def run_codes(header, netlist, bench, folder, schematic=code_check.NETLIST):
    nodes = nodes_of(netlist)
    deck, vectors = codes_deck(header, netlist, bench, nodes)
    table = logic_table(bench.seg, schematic)
    folder = fresh(folder)
    try:
        batch(folder, deck, RUN_TIMEOUT)
    except NgspiceError as error:
        raise MatrixError(str(error)) from None
    codes = msb_codes(bench.seg)
    points = read_points(folder / "codes.txt", vectors, len(codes))
    cells = {name: tuple(f"v(xdut.{node(nodes, 'x' + name, drive)})" for drive in ("inp", "inn"))
             for name in cell_names(bench.seg)}
    spice, undecided = spice_states(points, cells)
    faults = agreement_faults(codes, spice, undecided, table) + current_faults(codes, points, bench)
    print(f"codes: {len(codes)} MSB codes, {len(cells)} cells read at inp and inn; "
          + (f"{len(faults)} faults" if faults else "ngspice and the code check agree at every code, and outp "
             f"carries the code times {bench.msb_ua:g} uA within {CURRENT_TOLERANCE:.0%}"))
    return faults


# settle: the decoded data before each rising edge of clk at the latches

def transitions(seg):
    """Codes in the order applied: full scale up and down, then each row boundary of the MSB value
    crossed up and back, with the binary bits all high below it and all low above it."""
    _, columns, _ = decoder.split(seg)
    binary = tiler.BITS - seg
    top = (1 << tiler.BITS) - 1
    sequence = [0, top, 0]
    for boundary in range(1 << columns, 1 << seg, 1 << columns):
        below, above = (boundary << binary) - 1, boundary << binary
        sequence += [below, above, below]
    return sequence


def line_levels(seg, code):
    """Level of each decoder output line and of each cell's d input at a code."""
    rows, columns, binary = decoder.split(seg)
    value = code >> binary
    row, column = value >> columns, value & ((1 << columns) - 1)
    levels = {f"row{index}": int(row > index) for index in range((1 << rows) - 1)}
    levels.update({f"col{index}": int(column > index) for index in range((1 << columns) - 1)})
    levels.update({f"bit{bit}": (code >> bit) & 1 for bit in range(binary)})
    levels.update({f"xcell{k}_on": int(value >= k) for _, _, k in switch_matrix.grid(seg)})
    levels.update({f"xbit{bit}_on": (code >> bit) & 1 for bit in range(binary)})
    return levels


def line_clocks(seg):
    """Latch clock lines that each decoder line and d input reaches."""
    rows, columns, binary = decoder.split(seg)
    every_row = [f"clk{index}" for index in range(1 << rows)]
    found = {f"row{index}": [f"clk{index}", f"clk{index + 1}"] for index in range((1 << rows) - 1)}
    found.update({f"col{index}": every_row for index in range((1 << columns) - 1)})
    found.update({f"bit{bit}": ["clkb"] for bit in range(binary)})
    found.update({f"x{name}_on": [clock] for name, clock in clock_of(seg).items()})
    return found


def data_source(bit, sequence):
    """d{bit} holding each code's bit and changing on each falling edge of clk."""
    points = [f"0 {SUPPLY_V * (sequence[0] >> bit & 1):g}"]
    for index, (before, after) in enumerate(zip(sequence, sequence[1:]), start=1):
        start = (index - 0.5) * PERIOD_NS
        points += [f"{start:g}n {SUPPLY_V * (before >> bit & 1):g}",
                   f"{start + EDGE_NS:g}n {SUPPLY_V * (after >> bit & 1):g}"]
    return f"Vd{bit} d{bit} 0 pwl({' '.join(points)})"


def settle_deck(header, netlist, bench, nodes, sequence):
    """clk starts high and falls at each half period; the deck writes clk, the latch clocks, the
    decoder lines and the d inputs to waves.txt."""
    ports = ports_of(netlist, switch_matrix.NAME)
    half = PERIOD_NS / 2
    clock = (f"Vclk clk 0 pulse({SUPPLY_V:g} 0 {half:g}n {EDGE_NS:g}n {EDGE_NS:g}n {half - EDGE_NS:g}n "
             f"{PERIOD_NS:g}n)")
    lines = bench_lines(header, netlist, ports, bench, clock)
    lines += [data_source(bit, sequence) for bit in range(tiler.BITS)]
    watched = list(line_levels(bench.seg, 0))
    clocks = sorted({clock for names in line_clocks(bench.seg).values() for clock in names})
    probes = ["clk"] + [f"xdut.{node(nodes, name)}" for name in clocks + watched]
    stop = (len(sequence) - 0.5) * PERIOD_NS
    lines += [".option method=gear", f".tran 1p {stop:g}n 0 {MAX_STEP_PS}p", ".control", "set num_threads=1", "run",
              "set wr_singlescale", "set wr_vecnames", f"wrdata waves.txt {' '.join(f'v({probe})' for probe in probes)}",
              ".endc", ".end", ""]
    return "\n".join(lines), probes


@dataclass(frozen=True)
class Margin:
    transition: int
    line: str
    settled_ns: float
    edge_ns: float

    @property
    def margin_ps(self):
        return (self.edge_ns - self.settled_ns) * 1e3


def settled_time(time, wave, level, start, end, supply=SUPPLY_V):
    """The last time in [start, end] at which wave comes within LEVEL_MARGIN of the supply of the
    rail of level, None if it stays there throughout; raises if it is not there at end."""
    target = level * supply
    outside = np.abs(wave - target) > LEVEL_MARGIN * supply
    inside_end = abs(float(np.interp(end, time, wave)) - target) <= LEVEL_MARGIN * supply
    if not inside_end:
        raise MatrixError(f"{float(np.interp(end, time, wave)):.3f} V at {end * 1e9:.3f} ns, "
                          f"not within {LEVEL_MARGIN:.0%} of the supply of level {level}")
    window = np.nonzero((time >= start) & (time <= end))[0]
    if not window.size or not outside[window].any():
        return None
    last = window[outside[window]][-1]
    if last + 1 >= len(time):
        raise MatrixError(f"leaves its level at the end of the run, {time[last] * 1e9:.3f} ns")
    band = LEVEL_MARGIN * supply
    edge_value = target + band if wave[last] > target else target - band
    share = (wave[last] - edge_value) / (wave[last] - wave[last + 1])
    return float(time[last] + share * (time[last + 1] - time[last]))


def margins(waves, seg, sequence, names=None, supply=SUPPLY_V):
    """The settling margin of each line that moves at each transition: from its settling within
    LEVEL_MARGIN of its new rail to the next rising edge of the first latch clock it reaches. Raises
    for a line that has not settled at that edge, a clock that does not rise, and a transition at
    which nothing moves."""
    time = waves["time"]
    clocks = line_clocks(seg)
    names = names or {}
    found = []
    for index in range(1, len(sequence)):
        start = ((index - 0.5) * PERIOD_NS) * 1e-9
        levels = line_levels(seg, sequence[index])
        moved = []
        for line, reached in clocks.items():
            edges = []
            for clock in reached:
                try:
                    edges.append(passing(time, waves[names.get(clock, clock)], supply / 2, start))
                except FigureError:
                    raise MatrixError(f"transition {index}: {clock} does not rise after {start * 1e9:.3f} ns") from None
            edge = min(edges)
            try:
                settled = settled_time(time, waves[names.get(line, line)], levels[line], start, edge, supply)
            except MatrixError as error:
                raise MatrixError(f"transition {index} ({sequence[index - 1]} to {sequence[index]}): {line} has not "
                                  f"settled at the rising edge of {reached[edges.index(edge)]}: {error}") from None
            if settled is not None:
                moved.append(Margin(index, line, settled * 1e9, edge * 1e9))
        if not moved:
            raise MatrixError(f"transition {index} ({sequence[index - 1]} to {sequence[index]}): no line moves")
        found += moved
    return found


def least(found):
    if not found:
        raise MatrixError("no margin to pick from")
    return min(found, key=lambda margin: margin.margin_ps)


def run_settle(header, netlist, bench, folder):
    nodes = nodes_of(netlist)
    sequence = transitions(bench.seg)
    deck, probes = settle_deck(header, netlist, bench, nodes, sequence)
    folder = fresh(folder)
    try:
        batch(folder, deck, RUN_TIMEOUT)
    except NgspiceError as error:
        raise MatrixError(str(error)) from None
    waves = read_waves(folder / "waves.txt", probes)
    names = {name.removeprefix("xdut."): name for name in probes}
    found = margins(waves, bench.seg, sequence, names)
    for index in range(1, len(sequence)):
        worst = least([margin for margin in found if margin.transition == index])
        print(f"settle: {sequence[index - 1]} to {sequence[index]}: least margin {worst.margin_ps:.0f} ps, {worst.line}")
    worst = least(found)
    print(f"settle: least margin {worst.margin_ps:.0f} ps, {worst.line} from {sequence[worst.transition - 1]} to "
          f"{sequence[worst.transition]}, {len(found)} line transitions settled before the latch opens")
    return worst


def fresh(folder):
    """The run's folder, emptied, so that files of an earlier run never stand in for this one's."""
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    return folder


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m veegrid.analysis.matrix")
    parser.add_argument("run", choices=sorted(RUNS))
    parser.add_argument("--design", default=str(design_file.DEFAULT_PATH))
    parser.add_argument("--netlist", default=str(EXTRACTED))
    args = parser.parse_args(argv)
    try:
        bench = bench_of(design_file.load(args.design))
        nodes_of(args.netlist)
        header = corners.corner_header(CORNERS[args.run], ROOT / CONFIG)
        if args.run == "codes":
            faults = run_codes(header, args.netlist, bench, RUNS["codes"])
            if faults:
                for fault in faults:
                    print(f"fault: {fault}")
                raise MatrixError(f"{len(faults)} faults at {CORNERS['codes']}")
        else:
            run_settle(header, args.netlist, bench, RUNS["settle"])
    except (FigureError, corners.CornerError, design_file.DesignError, code_check.CodesError) as error:
        print(f"veegrid.analysis.matrix: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
