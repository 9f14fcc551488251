"""The switch matrix: the decoder block, a 2^r by 2^c grid of MSB switch cells with its last place
unused, and a row of binary switch cells."""

from ..netlist import Cell, Instance, Port
from . import decoder, tiler

NAME = "switch_matrix"
MSB = "switch_msb"


def grid(seg):
    """(row, column, k) of each MSB cell, k = 2^c row + column + 1 from 1 to 2^SEG - 1."""
    rows, columns, _ = decoder.split(seg)
    return [(row, column, (row << columns) + column + 1)
            for row in range(1 << rows) for column in range(1 << columns)
            if (row << columns) + column + 1 < 1 << seg]


def msb_pins(seg, row, column):
    """Row, previous row and column lines of cell (row, column): the last row line, the row line
    before row 0 and the last column line are constant."""
    rows, columns, _ = decoder.split(seg)
    return {
        "row": f"row{row}" if row < (1 << rows) - 1 else "vss",
        "previous_row": f"row{row - 1}" if row > 0 else "vddd",
        "column": f"col{column}" if column < (1 << columns) - 1 else "vss",
    }


def ports(seg):
    _, _, binary = decoder.split(seg)
    return ([Port("outp", "out"), Port("outn", "out")]
            + [Port(f"k{k}", "inout") for _, _, k in grid(seg)]
            + [Port(f"b{bit}", "inout") for bit in range(binary)]
            + [Port("vb2", "in")]
            + [Port(f"d{bit}", "in") for bit in range(tiler.BITS - 1, -1, -1)]
            + [Port("clk", "in"), Port("vddd", "inout"), Port("vss", "inout")])


def describe(seg):
    _, _, binary = decoder.split(seg)
    rails = {"vddd": "vddd", "vss": "vss"}
    common = {"outp": "outp", "outn": "outn", "vb2": "vb2", **rails}
    pins = {port.name: port.name for port in decoder.ports(seg)}
    instances = [Instance("decode", decoder.NAME, pins)]
    for row, column, k in grid(seg):
        instances.append(Instance(f"cell{k}", MSB, {**common, "src": f"k{k}", **msb_pins(seg, row, column),
                                                    "clk": f"clk{row}"}))
    for bit in range(binary):
        instances.append(Instance(f"bit{bit}", f"switch_bit{bit}",
                                  {**common, "src": f"b{bit}", "data": f"bit{bit}", "clk": "clkb"}))
    return Cell(NAME, ports(seg), instances=instances)
