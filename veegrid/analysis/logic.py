"""ngspice runs of the extracted logic cells: their levels over every input combination, and their
delays at the product's clock."""

import argparse
import json
import subprocess
import sys
import tempfile
from pathlib import Path

from ..blocks.logic import NAMES
from ..checks.logic import TABLES
from .figures import FigureError, read_printed
from . import ngspice

ROOT = Path(__file__).resolve().parent.parent.parent
EXTRACTED = ROOT / "build" / "extracted"
CONFIG = "signoff/dac10_ci.toml"
SIGNOFF_TIMEOUT = 300
RUN_TIMEOUT = 300

SUPPLY_V = 1.8
HALF_PERIOD_NS = 2.5
EDGE_NS = 0.1
# data changes a quarter period after clk falls, as it would behind the decoders, and not on
# the edge that closes the latch
DATA_OFFSET_NS = HALF_PERIOD_NS / 2
LEVEL_MARGIN = 0.1
FANOUT = 4

# corners of the study: the CI form's, and the crossings where the latch's ratioed write is
# hardest (fast pfets against slow nfets)
CORNERS = {CONFIG: ["tt_27", "ss_m40", "ss_125", "ff_m40", "ff_125"],
           "signoff/dac10_crossings.toml": ["sf_27", "fs_27"]}


def model_header(deck):
    """The lines at the head of a deck that signoff wrote for one corner, up to its .temp line."""
    deck = Path(deck)
    if not deck.is_file():
        raise FigureError(f"no deck at {deck}")
    header = []
    for line in deck.read_text().splitlines():
        header.append(line)
        if line.lower().startswith(".temp"):
            break
    else:
        raise FigureError(f"{deck} has no .temp line")
    if not any(line.lower().startswith((".include", ".lib")) for line in header):
        raise FigureError(f"{deck} loads no models before its .temp line")
    return "\n".join(header[1:]) + "\n"


def _signoff(*arguments):
    try:
        result = subprocess.run(["signoff", *arguments], cwd=ROOT, capture_output=True, text=True,
                                timeout=SIGNOFF_TIMEOUT)
    except FileNotFoundError:
        raise FigureError("signoff is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise FigureError(f"signoff {arguments[0]} did not finish in {SIGNOFF_TIMEOUT} s") from None
    if result.returncode != 0:
        raise FigureError(f"signoff {' '.join(arguments)} failed:\n{result.stdout}{result.stderr}")


def signoff_header(config, corner):
    """Model lines for corner, from the deck of signoff's models bench run there."""
    _signoff("sim", config, "models", "--corner", corner)
    name = Path(config).stem
    return model_header(ROOT / "build" / "signoff" / f"{name}.sim.models" / "spec" / "models" / corner / "run.sp")


def extract(cells=NAMES):
    _signoff("extract", CONFIG, *cells)
    return {cell: EXTRACTED / f"{cell}.spice" for cell in cells}


def ports_of(path, cell):
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"no netlist at {path}")
    for line in path.read_text().replace("\n+", " ").splitlines():
        words = line.split()
        if words[:2] == [".subckt", cell]:
            return words[2:]
    raise FigureError(f"{path} has no .subckt {cell}")


def instance(name, cell, ports, pins):
    missing = [port for port in ports if port not in pins]
    if missing:
        raise FigureError(f"{cell} has ports {' '.join(ports)}; the bench does not drive {' '.join(missing)}")
    return f"X{name} {' '.join(pins[port] for port in ports)} {cell}"


def _pwl(name, node, levels, offset=0.0):
    """A source that holds each level for one half period, with edges of EDGE_NS offset ns after
    the clock's."""
    points = [f"0 {levels[0] * SUPPLY_V:g}"]
    for step, (before, after) in enumerate(zip(levels, levels[1:]), start=1):
        start = step * HALF_PERIOD_NS + offset
        points += [f"{start:g}n {before * SUPPLY_V:g}", f"{start + EDGE_NS:g}n {after * SUPPLY_V:g}"]
    return f"V{name} {node} 0 pwl({' '.join(points)})"


def level_deck(header, netlists, tables):
    """One transient deck in which each row of each cell's table drives its own instance, and the
    outputs are read at the end of each half period."""
    lines = ["* logic cells over every input combination", header.rstrip()]
    lines += [f".include {Path(path).resolve()}" for path in netlists.values()]
    lines += [f"Vsupply vddd 0 {SUPPLY_V:g}"]
    probes = []
    steps = 1
    for cell, table in tables.items():
        if cell not in netlists:
            raise FigureError(f"no netlist of {cell}")
        ports = ports_of(netlists[cell], cell)
        for row_index, row in enumerate(table):
            steps = max(steps, len(row))
            name = f"{cell}_{row_index}"
            pins = {"vddd": "vddd", "vss": "0"}
            for port in row[0][0]:
                node = f"{name}_{port}"
                lines.append(_pwl(node, node, [inputs[port] for inputs, _ in row], DATA_OFFSET_NS * (port != "clk")))
                pins[port] = node
            for port in ports:
                pins.setdefault(port, f"{name}_{port}")
            lines.append(instance(name, cell, ports, pins))
            for step, (inputs, expected) in enumerate(row):
                for port, level in expected.items():
                    at = (step + 1) * HALF_PERIOD_NS - EDGE_NS
                    probe = f"{name}_{step}_{port}"
                    lines.append(f".meas tran {probe} find v({pins[port]}) at={at:g}n")
                    probes.append((probe, cell, row_index, step, inputs, port, level))
    lines += [".option method=gear", f".tran 10p {steps * HALF_PERIOD_NS:g}n", ".end", ""]
    return "\n".join(lines), probes


def run(deck, names, folder):
    """Runs deck in folder and returns the figures that it printed under names."""
    try:
        stdout = ngspice.batch(folder, deck, RUN_TIMEOUT)
    except ngspice.NgspiceError as error:
        raise FigureError(str(error)) from None
    try:
        return read_printed(stdout, names)
    except FigureError as error:
        raise FigureError(f"{folder}: {error}") from None


def off_level(volts, level):
    """True when volts lies further than LEVEL_MARGIN of the supply from the rail of level."""
    return abs(volts - level * SUPPLY_V) > LEVEL_MARGIN * SUPPLY_V


def level_faults(header, netlists, tables, folder):
    """Each probe of the level deck that is not within LEVEL_MARGIN of the supply it should sit on."""
    deck, probes = level_deck(header, netlists, tables)
    values = run(deck, [probe[0] for probe in probes], folder)
    faults = []
    for probe, cell, row, step, inputs, port, level in probes:
        volts = values[probe]
        if off_level(volts, level):
            faults.append(f"{cell} row {row} step {step}: {port} is {volts:.3f} V for {inputs}, not level {level}")
    return faults


# delays

def delay_deck(header, netlists):
    """Each cell driven through a unit inverter and loaded by FANOUT of them. The combinational
    cells switch input a (b holds the other inputs on); the latch loads a new d while clk is low
    and passes it on clk's rising edge."""
    ports = {cell: ports_of(path, cell) for cell, path in netlists.items()}
    lines = ["* delays of the logic cells", header.rstrip()]
    lines += [f".include {Path(path).resolve()}" for path in netlists.values()]
    lines += [f"Vsupply vddd 0 {SUPPLY_V:g}", f"Vone one 0 {SUPPLY_V:g}"]
    lines.append(_pwl("step", "step", [1, 0, 1, 0, 1]))
    lines.append(_pwl("clock", "clock", [1, 0, 1, 0, 1]))
    lines.append(_pwl("data", "data", [0, 1, 1, 0, 0], DATA_OFFSET_NS))

    def inverter(name, source, sink):
        return instance(name, "inverter", ports["inverter"], {"a": source, "y": sink, "vddd": "vddd", "vss": "0"})

    def loads(node):
        return [inverter(f"load_{node}_{index}", node, f"{node}_load_{index}") for index in range(FANOUT)]

    held = {"nand2": "one", "nor2": "0"}
    measures = []
    for cell in ("inverter", "nand2", "nor2"):
        pins = {"a": f"{cell}_a", "b": held.get(cell, ""), "y": f"{cell}_y", "vddd": "vddd", "vss": "0"}
        pins = {port: pins[port] for port in ports[cell]}
        lines += [inverter(f"drive_{cell}", "step", f"{cell}_a"), instance(cell, cell, ports[cell], pins)]
        lines += loads(f"{cell}_y")
        measures += [(f"{cell}_fall_ps", f"{cell}_a", "rise", f"{cell}_y", "fall"),
                     (f"{cell}_rise_ps", f"{cell}_a", "fall", f"{cell}_y", "rise")]
    pins = {"d": "latch_d", "clk": "latch_clk", "q": "latch_q", "qn": "latch_qn", "vddd": "vddd", "vss": "0"}
    lines += [inverter("drive_d", "data", "latch_dn"), inverter("drive_dn", "latch_dn", "latch_d"),
              inverter("drive_clk", "clock", "latch_clkn"), inverter("drive_clkn", "latch_clkn", "latch_clk"),
              instance("latch", "latch", ports["latch"], pins)]
    lines += loads("latch_q") + loads("latch_qn")
    measures += [("latch_q_rise_ps", "latch_clk", "rise", "latch_q", "rise"),
                 ("latch_qn_fall_ps", "latch_clk", "rise", "latch_qn", "fall"),
                 ("latch_q_fall_ps", "latch_clk", "rise=2", "latch_q", "fall"),
                 ("latch_qn_rise_ps", "latch_clk", "rise=2", "latch_qn", "rise")]
    half = SUPPLY_V / 2
    for name, start, start_edge, end, end_edge in measures:
        start_edge = start_edge if "=" in start_edge else f"{start_edge}=1"
        lines.append(f".meas tran {name}_s trig v({start}) val={half:g} {start_edge} "
                     f"targ v({end}) val={half:g} {end_edge}=1")
        lines.append(f".meas tran {name} param='{name}_s * 1e12'")
    lines += [".option method=gear", f".tran 2p {5 * HALF_PERIOD_NS:g}n", ".end", ""]
    return "\n".join(lines), [name for name, *_ in measures]


def delay_faults(values):
    """Each delay, in ps, that is not positive or does not end within the half period."""
    return [f"{name} is {value:.0f} ps" for name, value in values.items() if not 0 < value < 1000 * HALF_PERIOD_NS]


def delays(header, netlists, folder):
    deck, names = delay_deck(header, netlists)
    values = run(deck, names, folder)
    faults = delay_faults(values)
    if faults:
        raise FigureError(f"outside the half period of {HALF_PERIOD_NS:g} ns: {', '.join(faults)}")
    return values


def study(out):
    netlists = extract()
    record = {"written_by": "python3 -m veegrid.analysis.logic (make logic-study); do not edit",
              "half_period_ns": HALF_PERIOD_NS, "fanout": FANOUT, "corners": {}}
    with tempfile.TemporaryDirectory() as scratch:
        for config, corners in CORNERS.items():
            for corner in corners:
                header = signoff_header(config, corner)
                faults = level_faults(header, netlists, TABLES, Path(scratch) / corner / "levels")
                if faults:
                    raise FigureError(f"{corner}: " + "; ".join(faults))
                found = delays(header, netlists, Path(scratch) / corner / "delays")
                record["corners"][corner] = {name: round(value, 1) for name, value in found.items()}
                print(f"{corner}: " + ", ".join(f"{name} {value:.0f}" for name, value in found.items()))
    Path(out).write_text(json.dumps(record, indent=1) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m veegrid.analysis.logic")
    parser.add_argument("--json", default=str(ROOT / "doc" / "logic_run.json"))
    args = parser.parse_args(argv)
    try:
        study(args.json)
    except FigureError as error:
        print(f"veegrid.analysis.logic: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
