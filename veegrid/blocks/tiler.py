"""Placement of the current-source array: mirrored quadrants, blocks and their switching sequence."""

from dataclasses import dataclass

from ..analysis.gradient import owner_counts

BITS = 10
QUADRANT_UNITS = 16
SEGMENTATIONS = (4, 5, 6, 7)

# block of units (rows, columns) for each segmentation
BLOCK_SHAPES = {4: (4, 4), 5: (2, 4), 6: (2, 2), 7: (1, 2)}

# x and y sense of quadrants A, B, C and D, numbered q0 to q3
QUADRANTS = ((1, 1), (-1, 1), (-1, -1), (1, -1))

# met3 width and spacing (m3.1, m3.2) set the vertical tracks over the array
MET3_PITCH = 0.3 + 0.3


class TilerError(ValueError):
    pass


@dataclass(frozen=True)
class Unit:
    name: str
    owner: str
    quadrant: int
    row: int        # from the array's centre outward, in units
    column: int
    x: float        # unit centre from the array's centre, um
    y: float


def check_segmentation(seg):
    if seg not in SEGMENTATIONS:
        raise TilerError(f"SEG must be one of {', '.join(map(str, SEGMENTATIONS))}, got {seg}")


def blocks(seg):
    """Blocks of one quadrant as lists of (row, column) units, row by row from the centre."""
    rows, columns = BLOCK_SHAPES[seg]
    found = []
    for block_row in range(QUADRANT_UNITS // rows):
        for block_column in range(QUADRANT_UNITS // columns):
            found.append([(block_row * rows + r, block_column * columns + c)
                          for r in range(rows) for c in range(columns)])
    return found


def radial(units, pitch_x, pitch_y):
    """Sum over units of (x^2 + y^2) / (L/2)^2, L the array's shorter side."""
    half = QUADRANT_UNITS * min(pitch_x, pitch_y)
    return sum(((c + 0.5) * pitch_x) ** 2 + ((r + 0.5) * pitch_y) ** 2 for r, c in units) / half ** 2


def sequence(seg, pitch_x, pitch_y):
    """Position s of every block of a quadrant, balanced on the quadratic term.

    Mirroring about both axes cancels the linear gradient, so only the quadratic term is left.
    Block 0 (binary units and spare) is the block nearest the mean, and each next block is the
    one that brings the running sum of deviations nearest zero.
    """
    check_segmentation(seg)
    values = [radial(block, pitch_x, pitch_y) for block in blocks(seg)]
    mean = sum(values) / len(values)
    deviation = [value - mean for value in values]
    remaining = list(range(len(values)))
    first = min(remaining, key=lambda index: (abs(deviation[index]), index))
    order = [first]
    remaining.remove(first)
    running = 0.0
    while remaining:
        best = min(remaining, key=lambda index: (abs(running + deviation[index]), index))
        order.append(best)
        remaining.remove(best)
        running += deviation[best]
    return {block: position for position, block in enumerate(order)}


def binary_owners(seg):
    """Owners of block 0 in each quadrant: bits of four units or more split evenly, bit 1 in A
    and C, bit 0 in B and the spare in D."""
    binary = BITS - seg
    owners = [[] for _ in QUADRANTS]
    for bit in range(binary - 1, 1, -1):
        for quadrant in owners:
            quadrant += [f"b{bit}"] * ((1 << bit) // 4)
    if binary >= 2:
        owners[0].append("b1")
        owners[2].append("b1")
    owners[1].append("b0")
    owners[3].append("spare")
    return owners


def placement(seg, pitch_x, pitch_y):
    """Every unit of the array with its owner, quadrant and place."""
    order = sequence(seg, pitch_x, pitch_y)
    shapes = blocks(seg)
    zero = [block for block, position in order.items() if position == 0][0]
    units = []
    counters = {}
    for quadrant, (sense_x, sense_y) in enumerate(QUADRANTS):
        binary = iter(binary_owners(seg)[quadrant])
        for block, cells in enumerate(shapes):
            for row, column in cells:
                owner = next(binary) if block == zero else f"k{order[block]}"
                index = counters.get((owner, quadrant), 0)
                counters[owner, quadrant] = index + 1
                units.append(Unit(f"u_{owner}_q{quadrant}_{index}", owner, quadrant, row, column,
                                  sense_x * (column + 0.5) * pitch_x, sense_y * (row + 0.5) * pitch_y))
    counts = {}
    for unit in units:
        counts[unit.owner] = counts.get(unit.owner, 0) + 1
    if counts != owner_counts(BITS, seg):
        raise TilerError(f"SEG {seg}: placement gives {counts}")
    return units


def crossings(seg):
    """Owner nets with units on both sides of the array's vertical centre line."""
    binary = BITS - seg
    msb = (1 << seg) - 1
    split = sum(1 for bit in range(2, binary))
    # bit 1 sits in A and C, on both sides; bit 0 and the spare sit in one quadrant each
    return msb + split + (1 if binary >= 2 else 0)


def tracks(pitch_x):
    """Vertical met3 tracks over the array's width."""
    return int(2 * QUADRANT_UNITS * pitch_x // MET3_PITCH)
