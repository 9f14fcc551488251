"""Code-to-cell check of the switch matrix: its schematic netlist evaluated gate by gate with clk
high, for every code."""

import argparse
import re
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from ..blocks import decoder, switch_matrix, tiler
from .logic import GROUND, MODELS, SUPPLY, LogicError, evaluate, read_netlist

ROOT = Path(__file__).resolve().parent.parent.parent
NETLIST = ROOT / "build" / "spice" / "switch_matrix.spice"
CODES = 1 << tiler.BITS
DIRECTIONS = {"I": "in", "O": "out", "B": "inout"}

# codes named in a fault line before the rest are counted
SHOWN = 8
INPUTS = re.compile(r" for \{.*\}$")


class CodesError(Exception):
    """A netlist that the check cannot read or cannot evaluate."""


@dataclass
class Subcircuit:
    name: str
    ports: list
    directions: dict = field(default_factory=dict)
    instances: list = field(default_factory=list)     # (name, cell, nets)
    transistors: list = field(default_factory=list)   # (name, drain, source)


@dataclass(frozen=True)
class Leaf:
    path: str
    cell: str
    inputs: tuple     # (port, net)
    outputs: tuple    # (port, net)


# reading

def _lines(path):
    """(line number, words) of each line, continuation lines joined to the line they continue."""
    joined = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        # xschem continues a long .PININFO on comment lines
        if line.startswith("*+") and joined and joined[-1][1][0].lower() == "*.pininfo":
            joined[-1][1].extend(line[2:].split())
            continue
        if line.startswith("+"):
            if not joined:
                raise CodesError(f"{path}, line {number}: continues no line")
            joined[-1][1].extend(line[1:].split())
            continue
        joined.append((number, line.split()))
    return [(number, words) for number, words in joined if words]


def read_subcircuits(path):
    """Every .subckt of an xschem netlist by name, and the name of the first."""
    path = Path(path)
    if not path.is_file():
        raise CodesError(f"no netlist at {path}")
    found, first, current = {}, None, None
    for number, words in _lines(path):
        head = words[0].lower()
        where = f"{path}, line {number}"
        if head == ".subckt":
            if current is not None:
                raise CodesError(f"{where}: .subckt {current.name} does not end")
            if len(words) < 2:
                raise CodesError(f"{where}: .subckt without a name")
            if words[1] in found:
                raise CodesError(f"{where}: .subckt {words[1]} is defined twice")
            current = Subcircuit(words[1], words[2:])
            first = first or words[1]
            continue
        if head == "*.pininfo":
            if current is None:
                raise CodesError(f"{where}: .PININFO outside a subcircuit")
            for word in words[1:]:
                port, _, kind = word.rpartition(":")
                if port not in current.ports or kind not in DIRECTIONS:
                    raise CodesError(f"{where}: .PININFO entry {word} of {current.name} is not a port with I, O or B")
                current.directions[port] = DIRECTIONS[kind]
            continue
        if head.startswith("*") or head == ".end":
            continue
        if current is None:
            raise CodesError(f"{where}: not understood outside a subcircuit: {' '.join(words)}")
        if head == ".ends":
            if len(words) > 1 and words[1] != current.name:
                raise CodesError(f"{where}: .ends {words[1]} closes .subckt {current.name}")
            found[current.name] = current
            current = None
            continue
        if not head.startswith("x"):
            raise CodesError(f"{where}: not understood in {current.name}: {' '.join(words)}")
        nets = [word for word in words[1:] if "=" not in word]
        if len(nets) < 2:
            raise CodesError(f"{where}: instance {words[0]} names no subcircuit")
        if nets[-1] in MODELS:
            if len(nets) != 5:
                raise CodesError(f"{where}: transistor {words[0]} has {len(nets) - 1} terminals, not 4")
            current.transistors.append((words[0], nets[0], nets[2]))
        else:
            current.instances.append((words[0], nets[-1], nets[:-1]))
    if current is not None:
        raise CodesError(f"{path}: .subckt {current.name} does not end")
    if first is None:
        raise CodesError(f"{path} holds no subcircuit")
    for circuit in found.values():
        missing = [port for port in circuit.ports if port not in circuit.directions]
        if missing:
            raise CodesError(f"{path}: .PININFO of {circuit.name} gives no direction for {', '.join(missing)}")
    return found, first


# the netlist flattened to its leaf cells

@dataclass
class Flat:
    top: Subcircuit
    leaves: list
    netlists: dict                                   # leaf cell: switch-model netlist
    instances: dict                                  # top instance name: (cell, {local net: net})
    analog: dict = field(default_factory=dict)       # net: transistor that switches it


def _instance_name(word):
    return word[1:] if word[:1] in "xX" else word


def flatten(path, top=switch_matrix.NAME):
    circuits, _ = read_subcircuits(path)
    if top not in circuits:
        raise CodesError(f"{path} has no .subckt {top}")
    flat = Flat(circuits[top], [], {}, {})
    rails = {SUPPLY: SUPPLY, GROUND: GROUND}
    missing = [rail for rail in rails if rail not in flat.top.ports]
    if missing:
        raise CodesError(f"{top} has no port {', '.join(missing)}")

    def expand(circuit, prefix, nets, trail):
        def net(local):
            return nets.get(local, f"{prefix}{local}")

        if circuit.transistors and not circuit.instances:
            if circuit.name not in flat.netlists:
                try:
                    flat.netlists[circuit.name] = read_netlist(path, circuit.name)
                except LogicError as error:
                    raise CodesError(str(error)) from None
            inouts = [port for port in circuit.ports if circuit.directions[port] == "inout"
                      and port not in rails]
            if inouts:
                raise CodesError(f"{circuit.name}: inout port {', '.join(inouts)} is neither vddd nor vss, "
                                 "and a leaf cell's ports must be inputs, outputs or rails")
            for rail in rails:
                if rail not in circuit.ports or net(rail) != rail:
                    raise CodesError(f"{prefix.rstrip('/')}: the leaf cell {circuit.name} must take {rail} "
                                     f"from the top's {rail}")
            inputs = tuple((port, net(port)) for port in circuit.ports if circuit.directions[port] == "in")
            outputs = tuple((port, net(port)) for port in circuit.ports if circuit.directions[port] == "out")
            flat.leaves.append(Leaf(prefix.rstrip("/"), circuit.name, inputs, outputs))
            return

        # switches of a block that also places cells are its analog core; the logic must not reach them
        for name, drain, source in circuit.transistors:
            for terminal in (drain, source):
                flat.analog.setdefault(net(terminal), f"{prefix}{name}")
        for name, cell, pins in circuit.instances:
            if cell not in circuits:
                raise CodesError(f"{circuit.name}: instance {name} calls {cell}, which {path} does not define")
            if cell in trail:
                raise CodesError(f"{cell} places itself")
            below = circuits[cell]
            if len(pins) != len(below.ports):
                raise CodesError(f"{circuit.name}: instance {name} gives {len(pins)} nets for the "
                                 f"{len(below.ports)} ports of {cell}")
            mapping = {port: net(local) for port, local in zip(below.ports, pins)}
            if circuit is flat.top:
                flat.instances[_instance_name(name)] = (cell, mapping)
            expand(below, f"{prefix}{_instance_name(name)}/", mapping, trail | {cell})

    expand(flat.top, "", {**{port: port for port in flat.top.ports}, **rails}, {top})
    if not flat.leaves:
        raise CodesError(f"{top} places no leaf cell of transistors")

    # the logic must drive no net that the analog core switches, and no input pin of the block
    inputs = {port for port in flat.top.ports if flat.top.directions[port] == "in"}
    for leaf in flat.leaves:
        for port, net in leaf.inputs + leaf.outputs:
            if net in flat.analog and net not in rails:
                raise CodesError(f"{leaf.path}: {port} is on {net}, which the transistor {flat.analog[net]} "
                                 "switches, and the gate-level evaluation cannot hold it")
        for port, net in leaf.outputs:
            if net in inputs or net in rails:
                raise CodesError(f"{leaf.path}: output {port} drives {net}, an input or rail of {top}")
    return flat


def leaf_order(leaves):
    """Leaves with every driver before its readers where the netlist allows, the rest in file order."""
    drivers = {}
    for index, leaf in enumerate(leaves):
        for _, net in leaf.outputs:
            drivers.setdefault(net, []).append(index)
    waiting = [sum(len(drivers.get(net, [])) for _, net in leaf.inputs) for leaf in leaves]
    readers = {}
    for index, leaf in enumerate(leaves):
        for _, net in leaf.inputs:
            for driver in drivers.get(net, []):
                readers.setdefault(driver, []).append(index)
    ready = [index for index, count in enumerate(waiting) if count == 0]
    order, placed = [], set()
    while ready:
        index = ready.pop(0)
        order.append(index)
        placed.add(index)
        for reader in readers.get(index, []):
            waiting[reader] -= 1
            if waiting[reader] == 0:
                ready.append(reader)
    order += [index for index in range(len(leaves)) if index not in placed]
    return [leaves[index] for index in order]


# evaluation

class Evaluator:
    """Levels of every net of a flattened netlist for given input levels, each leaf cell evaluated
    with the switch model and memoized on its input levels."""

    def __init__(self, flat):
        self.flat = flat
        self.order = leaf_order(flat.leaves)
        self.memo = {}
        self.read_set = {net for leaf in flat.leaves for _, net in leaf.inputs}
        self.read = sorted(self.read_set)
        self.limit = len(flat.leaves) + 1

    def _leaf(self, leaf, levels):
        key = (leaf.cell, tuple(level for _, level in levels))
        if key not in self.memo:
            try:
                found = evaluate(self.flat.netlists[leaf.cell], dict(levels))
                self.memo[key] = ({port: found.get(port) for port, _ in leaf.outputs}, None)
            except LogicError as error:
                self.memo[key] = (None, str(error))
        return self.memo[key]

    def levels(self, inputs):
        """(levels, problems): the level of each net that settles, and a line for each leaf cell
        that cannot be evaluated, each net driven both ways and a netlist that never settles."""
        levels = {SUPPLY: 1, GROUND: 0, **inputs}
        problems = {}
        for _ in range(self.limit):
            changed = False
            written = {}
            for leaf in self.order:
                given = [(port, levels.get(net)) for port, net in leaf.inputs]
                if any(level is None for _, level in given):
                    continue
                outputs, error = self._leaf(leaf, given)
                if error:
                    problems[leaf.path] = error
                    continue
                for port, net in leaf.outputs:
                    value = outputs[port]
                    if net in written:
                        if written[net][0] != value:
                            problems[net] = f"driven both ways, by {written[net][1]} and {leaf.path}"
                        continue
                    written[net] = (value, leaf.path)
                    if levels.get(net) != value:
                        levels[net] = value
                        changed = True
            if not changed:
                break
        else:
            problems["levels"] = f"still changing after {self.limit} sweeps"
        return levels, problems


# the check

def expected_cells(seg):
    """Top instance, cell and the rule that turns it on, for every MSB and binary cell."""
    _, _, binary = decoder.split(seg)
    cells = {f"cell{k}": (switch_matrix.MSB, ("msb", k)) for _, _, k in switch_matrix.grid(seg)}
    cells.update({f"bit{bit}": (f"switch_bit{bit}", ("bit", bit)) for bit in range(binary)})
    return cells


def on(rule, code, seg):
    kind, value = rule
    if kind == "msb":
        return code >> (tiler.BITS - seg) >= value
    return (code >> value) & 1


def data_inputs(code):
    return {f"d{bit}": (code >> bit) & 1 for bit in range(tiler.BITS)}


def _cells(flat, seg):
    cells = expected_cells(seg)
    problems = []
    for name, (cell, _) in cells.items():
        placed = flat.instances.get(name)
        if placed is None:
            problems.append(f"{switch_matrix.NAME} places no {name}")
        elif placed[0] != cell:
            problems.append(f"{name} is a {placed[0]}, not a {cell}")
    extra = sorted(name for name, (cell, _) in flat.instances.items()
                   if name not in cells and (cell == switch_matrix.MSB or cell.startswith("switch_bit")))
    if extra:
        problems.append(f"{', '.join(extra)}: switch cells that SEG {seg} does not place")
    if problems:
        raise CodesError("; ".join(problems))
    return cells


def drive_nets(flat, name):
    """The nets of inp and inn inside one placed switch cell."""
    _, mapping = flat.instances[name]
    return {drive: mapping.get(drive, f"{name}/{drive}") for drive in ("inp", "inn")}


class Report:
    """Codes at which each cell's state is wrong, each net is undecided and each leaf cell fails."""

    def __init__(self):
        self.wrong = {}
        self.undecided = {}
        self.problems = {}

    @staticmethod
    def add(table, key, code):
        table.setdefault(key, []).append(code)

    def faults(self):
        lines = []
        for title, table in (("wrong", self.wrong), ("undecided", self.undecided), ("fails", self.problems)):
            for key, codes in table.items():
                shown = ", ".join(str(code) for code in codes[:SHOWN])
                more = f" and {len(codes) - SHOWN} more" if len(codes) > SHOWN else ""
                lines.append(f"{key} {title} at {len(codes)} codes ({shown}{more})")
        return lines


def check(path, seg, codes=range(CODES)):
    """(report, cells checked, table): the table holds each code's on cells, by instance name."""
    flat = flatten(path)
    cells = _cells(flat, seg)
    needed = [f"d{bit}" for bit in range(tiler.BITS)] + ["clk"]
    bad = [pin for pin in needed if flat.top.directions.get(pin) != "in"]
    if bad:
        raise CodesError(f"{switch_matrix.NAME} has no input pin {', '.join(bad)}")
    drives = {name: drive_nets(flat, name) for name in cells}
    evaluator = Evaluator(flat)
    report = Report()
    table = {}
    for code in codes:
        levels, problems = evaluator.levels({**data_inputs(code), "clk": 1})
        for key, text in problems.items():
            report.add(report.problems, f"{key}: {INPUTS.sub('', text)}", code)
        for net in evaluator.read:
            if net not in levels:
                report.add(report.undecided, net, code)
        table[code] = set()
        for name, (_, rule) in cells.items():
            state = (levels.get(drives[name]["inp"]), levels.get(drives[name]["inn"]))
            wanted = on(rule, code, seg)
            if state == (1, 0):
                table[code].add(name)
            if None in state:
                for drive, net in drives[name].items():
                    if levels.get(net) is None and net not in evaluator.read_set:
                        report.add(report.undecided, net, code)
                continue
            if state != (int(wanted), 1 - int(wanted)):
                report.add(report.wrong, f"{name} ({'on' if wanted else 'off'} wanted, inp {state[0]} inn {state[1]})",
                            code)
    return report, len(cells), table


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m veegrid.checks.codes")
    parser.add_argument("--seg", type=int, required=True, help="thermometer bits the matrix is built for")
    parser.add_argument("--netlist", default=str(NETLIST))
    args = parser.parse_args(argv)
    start = time.monotonic()
    try:
        tiler.check_segmentation(args.seg)
        report, cells, _ = check(args.netlist, args.seg)
    except (CodesError, tiler.TilerError) as error:
        print(f"veegrid.checks.codes: {error}", file=sys.stderr)
        return 1
    faults = report.faults()
    for line in faults:
        print(f"fault: {line}")
    if faults:
        print(f"veegrid.checks.codes: SEG {args.seg}: {len(faults)} faults in {args.netlist}", file=sys.stderr)
        return 1
    print(f"ok: SEG {args.seg}: {CODES} codes, {cells} cells checked, every cell on exactly when its code asks "
          f"({time.monotonic() - start:.1f} s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
