"""The decoder block of the switch matrix: row and column thermometer decoders, the delay-matching
logic of the binary bits and the clock tree, for any SEG from 4 to 7."""

from ..netlist import Port
from . import tiler

NAME = "decoder"
RAILS = [Port("vddd", "inout"), Port("vss", "inout")]


def split(seg):
    """Row bits r, column bits c and binary bits of a segmentation."""
    tiler.check_segmentation(seg)
    rows = (seg + 1) // 2
    return rows, seg - rows, tiler.BITS - seg


def data_bits(seg):
    """Data bits of the row decoder, the column decoder and the binary cells, most significant first."""
    rows, columns, binary = split(seg)
    top = tiler.BITS - 1
    return (list(range(top, top - rows, -1)),
            list(range(top - rows, top - rows - columns, -1)),
            list(range(binary - 1, -1, -1)))


def outputs(seg):
    """Row lines, column lines, binary bits and clock lines, in port order."""
    rows, columns, binary = split(seg)
    return ([f"row{index}" for index in range((1 << rows) - 1)]
            + [f"col{index}" for index in range((1 << columns) - 1)]
            + [f"bit{index}" for index in range(binary)]
            + [f"clk{index}" for index in range(1 << rows)] + ["clkb"])


def ports(seg):
    return ([Port(f"d{bit}", "in") for bit in range(tiler.BITS - 1, -1, -1)] + [Port("clk", "in")]
            + [Port(net, "out") for net in outputs(seg)] + RAILS)
