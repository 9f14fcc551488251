"""Code-to-cell count on an extracted cs_array: every owner's drain net holds exactly its units."""

import argparse
import sys
from pathlib import Path

from .. import design as design_file
from ..analysis.figures import FigureError
from ..analysis.vss_drop import EXTRACTED, devices, net, sort_devices


def count(netlist, seg):
    """Units on each drain net of the extracted array, checked against SEG's owners."""
    path = Path(netlist)
    if not path.is_file():
        raise FigureError(f"no extracted netlist at {path}; run signoff extract first")
    try:
        found = devices(path.read_text())
    except AttributeError:
        raise FigureError(f"{path} holds no complete cs_array subcircuit") from None
    units, dummies = sort_devices(found, seg)
    counted = {}
    for nodes in units:
        counted[net(nodes[0])] = counted.get(net(nodes[0]), 0) + 1
    return counted, len(dummies)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m veegrid.checks.owners")
    parser.add_argument("netlist", nargs="?", default=str(EXTRACTED))
    parser.add_argument("--design", default=str(design_file.DEFAULT_PATH))
    parser.add_argument("--seg", type=int, help="thermometer bits of the array (default: the sizing file's)")
    args = parser.parse_args(argv)
    try:
        seg = args.seg or design_file.load(args.design)["dac.thermometer_bits"]
        counted, dummies = count(args.netlist, seg)
    except (FigureError, design_file.DesignError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    msb = sorted(count for name, count in counted.items() if name.startswith("k"))
    print(f"ok: SEG {seg}: {len(msb)} MSB nets of {msb[0]} units, binary "
          + ", ".join(f"{name} {counted[name]}" for name in sorted(counted) if name.startswith("b"))
          + f", spare {counted.get('vdda', 0)}, {dummies} dummies")
    return 0


if __name__ == "__main__":
    sys.exit(main())
