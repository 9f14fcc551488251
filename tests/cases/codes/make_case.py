"""Writes switch_matrix_seg4.spice to switch_matrix_seg7.spice, the code check's own test
netlists: the switch matrix at each SEG netlisted by xschem, with a decoder of unit logic cells
written for the tests in place of the decoder block.

    python3 tests/cases/codes/make_case.py
"""

import sys
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent.parent))

from veegrid import build, design as design_file  # noqa: E402
from veegrid.blocks import decoder, switch, switch_matrix, tiler  # noqa: E402
from veegrid.netlist import Cell, Instance  # noqa: E402
from veegrid.schematic import xschem  # noqa: E402

LOGIC = ["inverter", "nand2", "nor2", "aoi21", "driver"]


class Gates:
    def __init__(self):
        self.instances = []
        self.made = {}

    def gate(self, cell, inputs, output=None):
        key = (cell, tuple(inputs))
        if output is None and key in self.made:
            return self.made[key]
        output = output or f"n{len(self.instances)}"
        pins = dict(zip(("a", "b"), inputs))
        self.instances.append(Instance(f"g{len(self.instances)}", cell, {**pins, "y": output,
                                                                         "vddd": "vddd", "vss": "vss"}))
        self.made.setdefault(key, output)
        return output

    def buffer(self, net, output):
        self.gate("inverter", [self.gate("inverter", [net])], output)

    def either(self, one, other):
        return self.gate("inverter", [self.gate("nor2", [one, other])])

    def both(self, one, other):
        return self.gate("inverter", [self.gate("nand2", [one, other])])

    def above(self, bits, threshold):
        """Net that is high while the value on bits, most significant first, exceeds threshold."""
        if len(bits) == 1:
            return bits[0]
        half = 1 << (len(bits) - 1)
        if threshold < half - 1:
            return self.either(bits[0], self.above(bits[1:], threshold))
        if threshold == half - 1:
            return bits[0]
        return self.both(bits[0], self.above(bits[1:], threshold - half))


def decoder_cell(seg):
    rows, columns, binary = decoder.split(seg)
    row_bits, column_bits, binary_bits = decoder.data_bits(seg)
    gates = Gates()
    for index in range((1 << rows) - 1):
        gates.buffer(gates.above([f"d{bit}" for bit in row_bits], index), f"row{index}")
    for index in range((1 << columns) - 1):
        gates.buffer(gates.above([f"d{bit}" for bit in column_bits], index), f"col{index}")
    for bit in binary_bits:
        gates.buffer(f"d{bit}", f"bit{bit}")
    for index in range(1 << rows):
        gates.buffer("clk", f"clk{index}")
    gates.buffer("clk", "clkb")
    return Cell(decoder.NAME, decoder.ports(seg), instances=gates.instances)


def write(seg, design):
    done, _ = build.describe(LOGIC + switch.names(seg), design, seg)
    cells = [cell for cell, _ in done.values()] + [decoder_cell(seg), switch_matrix.describe(seg)]
    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(scratch)
        for cell in cells:
            xschem.write_symbol(cell, folder)
            xschem.write_schematic(cell, folder)
        out = folder / "switch_matrix.spice"
        xschem.netlist(switch_matrix.NAME, folder, out)
        lines = [line for line in out.read_text().splitlines() if not line.startswith("** s")]
    head = [f"* switch_matrix at SEG {seg} with the test decoder of tests/cases/codes/make_case.py"]
    (HERE / f"switch_matrix_seg{seg}.spice").write_text("\n".join(head + lines) + "\n")


def main():
    design = design_file.load()
    for seg in tiler.SEGMENTATIONS:
        write(seg, design)


if __name__ == "__main__":
    main()
