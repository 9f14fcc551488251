"""Capacitance between two nets of an extracted netlist."""

import math
import re
from pathlib import Path

# SPICE scale suffixes, to fF
SCALE = {"": 1e15, "a": 1e-3, "f": 1.0, "p": 1e3, "n": 1e6}
VALUE = re.compile(r"^([0-9.]+(?:e[+-]?[0-9]+)?)([afpn]?)f?$", re.IGNORECASE)


class CouplingError(Exception):
    pass


def capacitors(text):
    """(net, net, fF) of every capacitor card."""
    found = []
    for line in text.replace("\n+", " ").splitlines():
        words = line.split()
        if not words or words[0][0] not in "Cc":
            continue
        if len(words) < 4:
            raise CouplingError(f"capacitor card without a value: {line.strip()!r}")
        match = VALUE.match(words[3])
        if match is None:
            raise CouplingError(f"capacitor value is not a number: {line.strip()!r}")
        value = float(match.group(1)) * SCALE[match.group(2).lower()]
        if not math.isfinite(value):
            raise CouplingError(f"capacitor value is not finite: {line.strip()!r}")
        found.append((words[1], words[2], value))
    return found


def coupling_ff(text, first, second):
    """Sum of the capacitors between first and second, in fF; both nets must be in the netlist."""
    cards = capacitors(text)
    nets = {net for card in cards for net in card[:2]}
    missing = [net for net in (first, second) if net not in nets]
    if missing:
        raise CouplingError(f"no capacitor on net {', '.join(missing)} in the extracted netlist")
    return sum(value for a, b, value in cards if {a, b} == {first, second})


# switch cells: each drive line couples at most DRIVE_MAX_FF into vb2, and the two lie within
# BALANCE of the larger, so that the charge that one puts on vb2 the other takes off
DRIVES = ("inp", "inn")
DRIVE_MAX_FF = 0.25
BALANCE = 0.05


def subcircuit(text, cell):
    """The cards of cell's .subckt, continuation lines joined."""
    found, inside = [], False
    for line in text.replace("\n+", " ").splitlines():
        words = line.split()
        if not inside:
            inside = len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell
            continue
        if words and words[0].lower() == ".ends":
            return "\n".join(found) + "\n"
        found.append(line)
    if inside:
        raise CouplingError(f".subckt {cell} does not end")
    raise CouplingError(f"no .subckt {cell} in the extracted netlist")


def drive_coupling(path, cell, bias="vb2"):
    """Coupling from inp and from inn to bias in cell's extracted netlist, in fF."""
    path = Path(path)
    if not path.is_file():
        raise CouplingError(f"no extracted netlist at {path}")
    text = subcircuit(path.read_text(), cell)
    return {drive: coupling_ff(text, drive, bias) for drive in DRIVES}


def drive_faults(cell, values):
    faults = [f"{cell}: {drive} couples {value:.3g} fF into vb2, more than {DRIVE_MAX_FF:g} fF"
              for drive, value in values.items() if value > DRIVE_MAX_FF]
    difference = abs(values["inp"] - values["inn"])
    if difference > BALANCE * max(values.values()):
        faults.append(f"{cell}: inp couples {values['inp']:.3g} fF and inn {values['inn']:.3g} fF into vb2, "
                      f"more than {BALANCE:.0%} apart")
    return faults
