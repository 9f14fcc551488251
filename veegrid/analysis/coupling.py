"""Capacitance between two nets of an extracted netlist."""

import math
import re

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
