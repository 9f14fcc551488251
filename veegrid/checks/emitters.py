"""Emitters of pnp_group's schematic netlist: one PNP on e1 and eight on e8, each with its base
and collector on vss."""

import argparse
import sys
from pathlib import Path

from ..blocks import pnp_group

DEFAULT_NETLIST = Path("build/spice/pnp_group.spice")
EXPECTED = {"e1": 1, "e8": 8}


class EmitterError(Exception):
    """A netlist that cannot be read as pnp_group's."""


def cards(text, cell):
    """The cards of cell's subcircuit, continuation lines joined, comments left out."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    inside, found = False, []
    for line in joined:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = True
            continue
        if inside and words[0].lower() == ".ends":
            return found
        if inside:
            found.append(words)
    if inside:
        raise EmitterError(f"the .subckt {cell} has no .ends")
    raise EmitterError(f"the netlist holds no .subckt {cell}")


def devices(text, cell="pnp_group", model=pnp_group.PNP):
    """(name, collector, base, emitter, parameters) of every instance in cell; a card of any
    other model or form is an error."""
    found = []
    for words in cards(text, cell):
        nodes = [word for word in words[1:] if "=" not in word]
        parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        if not words[0].upper().startswith("X") or len(nodes) != 4 or nodes[-1] != model:
            raise EmitterError(f"card {' '.join(words)} is not a {model} with collector, base and emitter")
        found.append((words[0], *nodes[:3], parameters))
    return found


def faults(found, expected=EXPECTED, ground=pnp_group.GROUND):
    problems = []
    counts = {net: 0 for net in expected}
    for name, collector, base, emitter, parameters in found:
        if parameters.get("m", "1") != "1" or parameters.get("mult", "1") != "1":
            values = " ".join(f"{key}={value}" for key, value in parameters.items())
            problems.append(f"{name} is not a single device ({values})")
        if collector != ground or base != ground:
            problems.append(f"{name} has its collector on {collector} and its base on {base}, not both on {ground}")
        if emitter not in counts:
            problems.append(f"{name} has its emitter on {emitter}")
            continue
        counts[emitter] += 1
    for net, count in expected.items():
        if counts[net] != count:
            problems.append(f"{counts[net]} devices on {net}, not {count}")
    return problems


def check(path):
    path = Path(path)
    if not path.is_file():
        raise EmitterError(f"no netlist at {path}")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise EmitterError(f"cannot read {path} ({error})") from None
    return faults(devices(text))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m veegrid.checks.emitters",
                                     description="One PNP on e1 and eight on e8 in pnp_group's netlist.")
    parser.add_argument("netlist", nargs="?", type=Path, default=DEFAULT_NETLIST)
    args = parser.parse_args(argv)
    try:
        found = check(args.netlist)
    except EmitterError as error:
        print(f"error: {args.netlist}: {error}", file=sys.stderr)
        return 2
    for fault in found:
        print(f"emitters faulty: {fault}")
    if not found:
        print(f"ok: pnp_group: {EXPECTED['e1']} device on e1 and {EXPECTED['e8']} on e8, bases and collectors on vss")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
