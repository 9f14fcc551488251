"""Figures read from ngspice's printed output and held against a hand calculation."""

import math
import re

PRINTED = re.compile(r"^\s*([A-Za-z_][\w]*)\s*=\s*(\S+)\s*$")


class FigureError(Exception):
    pass


def read_printed(text, names):
    """Values that ngspice printed as 'name = value'; every name must appear once, as a number."""
    found = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if not match or match.group(1) not in names:
            continue
        name, raw = match.groups()
        try:
            value = float(raw)
        except ValueError:
            raise FigureError(f"{name}: not a number: {raw!r}") from None
        if not math.isfinite(value):
            raise FigureError(f"{name}: not a finite number: {raw!r}")
        if name in found:
            raise FigureError(f"{name}: printed more than once")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise FigureError(f"not printed: {', '.join(missing)}")
    return found


def agreement(measured, expected, tolerance):
    """Ratio of measured to expected; raises unless it lies within 1 +- tolerance."""
    if not (measured > 0 and expected > 0):
        raise FigureError(f"both figures must be positive, got {measured} and {expected}")
    ratio = measured / expected
    if abs(ratio - 1) > tolerance:
        raise FigureError(f"{measured:.4g} is {ratio:.3f} times {expected:.4g}, outside +-{tolerance:.0%}")
    return ratio
