"""End-point INL of a current-source array under a linear plus quadratic gradient."""

import argparse
import csv
import math
import sys
from pathlib import Path

import numpy as np

GRADIENT_LINEAR = 0.01
GRADIENT_QUADRATIC = 0.01
ANGLES_DEG = tuple(range(0, 360, 15))
SPARE = "spare"


class GradientError(Exception):
    """Unit positions or owners that cannot be analysed."""


def owner_counts(bits, seg):
    """Units of each owner: MSB cells k1 to k(2^seg - 1), binary bits b0 up, and one spare."""
    if not 1 <= seg < bits:
        raise GradientError(f"segmentation {seg} does not fit {bits} bits")
    binary = bits - seg
    counts = {f"k{k}": 1 << binary for k in range(1, 1 << seg)}
    counts.update({f"b{b}": 1 << b for b in range(binary)})
    counts[SPARE] = 1
    return counts


def check_units(units, bits, seg):
    """Refuses missing or repeated coordinates and an owner map that does not fill the array."""
    expected = owner_counts(bits, seg)
    found = {}
    places = set()
    for number, (x, y, owner) in enumerate(units, 1):
        for value in (x, y):
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
                raise GradientError(f"unit {number} ({owner}) has no usable coordinate: {x!r}, {y!r}")
        if (x, y) in places:
            raise GradientError(f"unit {number} ({owner}) repeats the place ({x}, {y})")
        places.add((x, y))
        if owner not in expected:
            raise GradientError(f"unit {number} has unknown owner {owner!r}")
        found[owner] = found.get(owner, 0) + 1
    total = sum(found.values())
    if total != 1 << bits:
        raise GradientError(f"the owners hold {total} units where {1 << bits} are needed")
    wrong = [f"{owner} holds {found.get(owner, 0)}, not {count}"
             for owner, count in expected.items() if found.get(owner, 0) != count]
    if wrong:
        raise GradientError("owner map does not match the segmentation: " + "; ".join(wrong))


def shorter_side(values):
    """Side spanned by unit centres along one axis, plus one pitch."""
    distinct = sorted(set(values))
    if len(distinct) < 2:
        raise GradientError("the units do not span two places along an axis")
    pitch = min(b - a for a, b in zip(distinct, distinct[1:]))
    return distinct[-1] - distinct[0] + pitch


def codes(bits, seg):
    """On-state of every owner for every code, as a matrix of codes by owners."""
    owners = list(owner_counts(bits, seg))
    binary = bits - seg
    code = np.arange(1 << bits)
    table = np.zeros((len(code), len(owners)))
    for column, owner in enumerate(owners):
        if owner.startswith("k"):
            table[:, column] = (code >> binary) >= int(owner[1:])
        elif owner.startswith("b"):
            table[:, column] = (code >> int(owner[1:])) & 1
    return owners, table


def worst_inl(units, bits=10, seg=6, g1=GRADIENT_LINEAR, g2=GRADIENT_QUADRATIC, angles=ANGLES_DEG):
    """Worst end-point INL in LSB over every code and angle, with the angle and code where it falls.

    units holds (x, y, owner) for every unit of the array, in any length unit.
    """
    units = list(units)
    check_units(units, bits, seg)
    x = np.array([unit[0] for unit in units], dtype=float)
    y = np.array([unit[1] for unit in units], dtype=float)
    x -= (x.max() + x.min()) / 2
    y -= (y.max() + y.min()) / 2
    half = min(shorter_side(x), shorter_side(y)) / 2

    radial = (x ** 2 + y ** 2) / half ** 2
    radial -= radial.mean()
    owners, table = codes(bits, seg)
    membership = np.zeros((len(units), len(owners)))
    index = {owner: column for column, owner in enumerate(owners)}
    for row, unit in enumerate(units):
        if unit[2] != SPARE:
            membership[row, index[unit[2]]] = 1

    worst = (-1.0, None, None)
    for angle in angles:
        t = math.radians(angle)
        error = g1 * (x * math.cos(t) + y * math.sin(t)) / half + g2 * radial
        inl, at = end_point_inl(table @ ((1 + error) @ membership))
        if inl > worst[0]:
            worst = (inl, angle, at)
    return worst


def end_point_inl(output):
    """Largest end-point INL in LSB of an output given at every code, and the code where it falls."""
    output = np.asarray(output, dtype=float)
    step = (output[-1] - output[0]) / (len(output) - 1)
    if not (math.isfinite(step) and step > 0):
        raise GradientError("the output does not rise from the first code to the last")
    inl = (output - output[0]) / step - np.arange(len(output))
    at = int(np.argmax(np.abs(inl)))
    return float(abs(inl[at])), at


def read_units(path):
    """Units from a CSV file with the columns x_um, y_um and owner."""
    path = Path(path)
    if not path.is_file():
        raise GradientError(f"no unit file at {path}")
    units = []
    try:
        with path.open(newline="") as stream:
            reader = csv.DictReader(stream)
            if reader.fieldnames != ["x_um", "y_um", "owner"]:
                raise GradientError(f"{path}: expected the columns x_um,y_um,owner, got {reader.fieldnames}")
            for line, row in enumerate(reader, 2):
                if None in row or None in row.values():
                    raise GradientError(f"{path}:{line}: expected three fields")
                try:
                    units.append((float(row["x_um"]), float(row["y_um"]), row["owner"]))
                except ValueError:
                    raise GradientError(f"{path}:{line}: unreadable coordinate") from None
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise GradientError(f"cannot read {path} ({error})") from None
    return units


def write_units(path, units):
    with Path(path).open("w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["x_um", "y_um", "owner"])
        for x, y, owner in units:
            writer.writerow([f"{x:.4f}", f"{y:.4f}", owner])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m veegrid.analysis.gradient")
    parser.add_argument("units", type=Path, help="CSV of x_um, y_um and owner for every unit")
    parser.add_argument("--bits", type=int, default=10)
    parser.add_argument("--seg", type=int, default=6)
    args = parser.parse_args(argv)
    try:
        inl, angle, code = worst_inl(read_units(args.units), args.bits, args.seg)
    except GradientError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(f"inl_lsb = {inl:.4f}")
    print(f"angle_deg = {angle}")
    print(f"code = {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
