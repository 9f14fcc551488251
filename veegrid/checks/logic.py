"""Function of the logic cells, from their netlists with each transistor a switch whose
conductance grows with its gate drive."""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

MODELS = {"sky130_fd_pr__nfet_01v8": "n", "sky130_fd_pr__pfet_01v8": "p"}
SUPPLY = "vddd"
GROUND = "vss"

# Voltages are fractions of the supply. A pfet conducts this share of an nfet of the same W/L at
# the same drive; the model only has to rank the two in a ratioed fight, such as the latch's pass
# gate against its keeper.
PFET_SHARE = 0.4
THRESHOLD = 0.25
DAMPING = 0.5
ROUNDS = 400
SETTLED = 1e-6

# a level outside these bounds is undecided
LOW, HIGH = 0.3, 0.7


class LogicError(Exception):
    """A netlist that cannot be read, or a node that the evaluation cannot decide."""


@dataclass(frozen=True)
class Switch:
    name: str
    kind: str      # n or p
    d: str
    g: str
    s: str
    conductance: float


@dataclass
class Netlist:
    cell: str
    ports: list
    switches: list


def _number(text):
    scale = {"u": 1e-6, "n": 1e-9, "p": 1e-12, "m": 1e-3}
    found = re.fullmatch(r"([-+0-9.eE]+)([unpm]?)", text)
    if found is None:
        raise ValueError(text)
    value = float(found.group(1)) * scale.get(found.group(2), 1.0)
    if not value > 0:
        raise ValueError(text)
    return value


def read_netlist(path, cell):
    """The transistors of cell's subcircuit in an LVS or extracted netlist, as switches."""
    path = Path(path)
    if not path.is_file():
        raise LogicError(f"no netlist at {path}")
    lines = path.read_text().replace("\n+", " ").splitlines()
    ports, switches, inside = None, [], False
    for number, line in enumerate(lines, start=1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            ports, inside = words[2:], True
            continue
        if not inside:
            continue
        if words[0].lower() == ".ends":
            break
        if not words[0].upper().startswith("X"):
            continue
        nets = [word for word in words[1:] if "=" not in word]
        values = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        if len(nets) != 5 or nets[4] not in MODELS:
            raise LogicError(f"{path}, line {number}: not a transistor of {', '.join(MODELS)}: {line.strip()}")
        try:
            width, length = _number(values["w"]), _number(values["l"])
        except (KeyError, ValueError):
            raise LogicError(f"{path}, line {number}: no positive w and l") from None
        kind = MODELS[nets[4]]
        share = 1.0 if kind == "n" else PFET_SHARE
        switches.append(Switch(words[0], kind, nets[0], nets[1], nets[2], share * width / length))
    else:
        if inside:
            raise LogicError(f"{path}: .subckt {cell} does not end")
    if ports is None:
        raise LogicError(f"{path} has no .subckt {cell}")
    if not switches:
        raise LogicError(f"{path}: {cell} holds no transistor")
    return Netlist(cell, ports, switches)


def _conductance(switch, voltages):
    gate = voltages[switch.g]
    if switch.kind == "n":
        drive = gate - min(voltages[switch.d], voltages[switch.s]) - THRESHOLD
    else:
        drive = max(voltages[switch.d], voltages[switch.s]) - gate - THRESHOLD
    return switch.conductance * max(drive, 0.0) / (1 - THRESHOLD)


def _solve(switches, fixed, voltages):
    """Node voltages of the network at the conductances that voltages give; a node that no
    conducting path joins to a fixed node keeps its voltage."""
    edges = [(switch.d, switch.s, conductance) for switch in switches
             if switch.d != switch.s and (conductance := _conductance(switch, voltages)) > 0]
    reached, frontier = set(), list(fixed)
    while frontier:
        net = frontier.pop()
        for one, other, _ in edges:
            for near, far in ((one, other), (other, one)):
                if near == net and far not in fixed and far not in reached:
                    reached.add(far)
                    frontier.append(far)
    result = dict(voltages)
    if not reached:
        return result
    free = sorted(reached)
    index = {net: number for number, net in enumerate(free)}
    matrix = np.zeros((len(free), len(free)))
    right = np.zeros(len(free))
    for one, other, conductance in edges:
        for near, far in ((one, other), (other, one)):
            if near not in index:
                continue
            matrix[index[near], index[near]] += conductance
            if far in index:
                matrix[index[near], index[far]] -= conductance
            else:
                right[index[near]] += conductance * fixed[far]
    result.update(zip(free, np.linalg.solve(matrix, right)))
    return result


def evaluate(netlist, inputs, state=None):
    """Logic level of every port and gate net for the given input levels, from the levels in
    state (net: 0 or 1) and from the middle of the supply elsewhere; raises LogicError for a net
    that settles at neither level."""
    unknown = [port for port in inputs if port not in netlist.ports]
    if unknown:
        raise LogicError(f"{netlist.cell} has no port {', '.join(unknown)}")
    garbled = [port for port, level in inputs.items() if level not in (0, 1) or isinstance(level, bool)]
    if garbled:
        raise LogicError(f"{netlist.cell}: inputs {', '.join(garbled)} are not 0 or 1")
    fixed = {SUPPLY: 1.0, GROUND: 0.0}
    fixed.update({net: float(level) for net, level in inputs.items()})
    nets = {net for switch in netlist.switches for net in (switch.d, switch.g, switch.s)}
    voltages = {net: 0.5 for net in nets}
    voltages.update({net: float(level) for net, level in (state or {}).items() if net in nets})
    voltages.update(fixed)

    # damped, so that a cross-coupled pair settles instead of ringing
    for _ in range(ROUNDS):
        solved = _solve(netlist.switches, fixed, voltages)
        step = max(abs(solved[net] - voltages[net]) for net in voltages)
        voltages = {net: voltages[net] + DAMPING * (solved[net] - voltages[net]) for net in voltages}
        if step < SETTLED:
            break
    else:
        raise LogicError(f"{netlist.cell} does not settle for {inputs}")

    watched = set(netlist.ports) | {switch.g for switch in netlist.switches}
    levels = {}
    for net in sorted(nets & watched):
        levels[net] = level(voltages[net])
        if levels[net] is None:
            raise LogicError(f"{netlist.cell}: {net} settles at {voltages[net]:.2f} of the supply for {inputs}")
    return levels


def level(value):
    """0 or 1 for a voltage as a fraction of the supply, None between LOW and HIGH."""
    if value <= LOW:
        return 0
    if value >= HIGH:
        return 1
    return None


def truth_faults(netlist, table):
    """Rows of table, each a sequence of (inputs, expected outputs) steps, that the netlist does
    not follow; the state of each step carries into the next."""
    faults = []
    for row in table:
        state = None
        for inputs, expected in row:
            try:
                levels = evaluate(netlist, inputs, state)
            except LogicError as error:
                faults.append(str(error))
                break
            wrong = {net: levels.get(net) for net, level in expected.items() if levels.get(net) != level}
            if wrong:
                faults.append(f"{netlist.cell}: {inputs} gives {wrong}, not {expected}")
                break
            state = levels
    return faults


def combinational(inputs, function, output="y"):
    """One single-step row for each combination of the inputs."""
    table = []
    for code in range(1 << len(inputs)):
        levels = {name: (code >> bit) & 1 for bit, name in enumerate(reversed(inputs))}
        table.append([(levels, {output: int(function(**levels))})])
    return table


def latch_table():
    """From each stored level: load it with clk high, hold it through clk low whatever d does,
    then load d."""
    table = []
    for stored in (0, 1):
        for data in (0, 1):
            table.append([
                ({"clk": 1, "d": stored}, {"q": stored, "qn": 1 - stored}),
                ({"clk": 0, "d": data}, {"q": stored, "qn": 1 - stored}),
                ({"clk": 1, "d": data}, {"q": data, "qn": 1 - data}),
            ])
    return table


TABLES = {
    "inverter": combinational(["a"], lambda a: not a),
    "nand2": combinational(["a", "b"], lambda a, b: not (a and b)),
    "nor2": combinational(["a", "b"], lambda a, b: not (a or b)),
    "latch": latch_table(),
}
