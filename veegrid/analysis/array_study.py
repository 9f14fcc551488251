"""Gradient INL of the tiler's sequence and of raster order at every SEG, as a markdown table."""

import argparse
import json
import sys
from pathlib import Path

from .. import design as design_file
from ..blocks import rings, tiler
from .gradient import owner_counts, worst_inl


def raster(seg, pitch_x, pitch_y):
    """Owners filled row by row over the whole array, MSB cells first."""
    owners = []
    for owner, count in owner_counts(tiler.BITS, seg).items():
        owners += [owner] * count
    side = 2 * tiler.QUADRANT_UNITS
    return [((column - (side - 1) / 2) * pitch_x, (row - (side - 1) / 2) * pitch_y, owners[side * row + column])
            for row in range(side) for column in range(side)]


def study(design):
    pitch_x, pitch_y, _ = rings.unit_pitch(design)
    rows = []
    for seg in tiler.SEGMENTATIONS:
        units = [(unit.x, unit.y, unit.owner) for unit in tiler.placement(seg, pitch_x, pitch_y)]
        inl, angle, code = worst_inl(units, tiler.BITS, seg)
        raster_inl, _, _ = worst_inl(raster(seg, pitch_x, pitch_y), tiler.BITS, seg)
        rows.append({"seg": seg, "inl_lsb": round(inl, 4), "angle_deg": angle, "code": code,
                     "raster_inl_lsb": round(raster_inl, 4)})
    return {"pitch_um": [pitch_x, pitch_y], "rows": rows}


def table(result):
    lines = ["| SEG | balanced sequence (LSB) | worst angle (deg) | worst code | raster order (LSB) |",
             "|---|---|---|---|---|"]
    for row in result["rows"]:
        lines.append(f"| {row['seg']} | {row['inl_lsb']:.3f} | {row['angle_deg']} | {row['code']} | "
                     f"{row['raster_inl_lsb']:.3f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m veegrid.analysis.array_study")
    parser.add_argument("--design", default=str(design_file.DEFAULT_PATH))
    parser.add_argument("--json", type=Path, help="write the figures here too")
    args = parser.parse_args(argv)
    try:
        result = study(design_file.load(args.design))
    except (design_file.DesignError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    if args.json:
        args.json.write_text(json.dumps(result, indent=1) + "\n")
    print(table(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
