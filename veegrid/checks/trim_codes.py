"""The trim code that the rout bench picks in its own control script, on the extracted ref80u under
signoff, held to the code and current of veegrid.calibrate's table on the schematic netlists
(doc/reference.md, Calibration).

    python3 -m veegrid.checks.trim_codes [RUNS]

RUNS is the folder of the rout bench's runs, one folder a corner; by default the one that
`signoff run signoff/dac10_ci.toml` leaves.
"""

import argparse
import json
import sys
from pathlib import Path

from ..analysis.figures import FigureError, read_printed

ROOT = Path(__file__).resolve().parent.parent.parent
RUNS = ROOT / "build" / "signoff" / "dac10_ci" / "spec" / "rout"
TABLE = ROOT / "doc" / "calibration_run.json"
CORNERS = ("tt_27", "ss_m40", "ss_125", "ff_m40", "ff_125")
# the extracted and the schematic reference at the same code
CURRENT_TOLERANCE = 0.002


class TrimCodeError(Exception):
    pass


def read_table(path=TABLE):
    try:
        rows = json.loads(Path(path).read_text())["calibrations"]
        return {corner: (int(rows[corner]["code"]), float(rows[corner]["current_ua"])) for corner in CORNERS}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise TrimCodeError(f"{path}: no calibrated code and current at every corner ({error})") from None


def read_runs(folder=RUNS):
    found = {}
    for corner in CORNERS:
        log = Path(folder) / corner / "run.log"
        try:
            values = read_printed(log.read_text(), ["trim_code", "iref_ua"])
        except OSError as error:
            raise TrimCodeError(f"{log}: no run of the rout bench ({error})") from None
        except FigureError as error:
            raise TrimCodeError(f"{log}: {error}") from None
        if values["trim_code"] != int(values["trim_code"]):
            raise TrimCodeError(f"{log}: the trim code {values['trim_code']} is not a whole number")
        found[corner] = (int(values["trim_code"]), values["iref_ua"])
    return found


def faults(table, runs, tolerance=CURRENT_TOLERANCE):
    found = []
    for corner in CORNERS:
        code, current = table[corner]
        bench_code, bench_current = runs[corner]
        if bench_code != code:
            found.append(f"{corner}: the rout bench kept code {bench_code}, the calibration code {code}")
        elif abs(bench_current / current - 1) > tolerance:
            found.append(f"{corner}: the rout bench's reference gives {bench_current:.3f} uA at code {code}, the "
                         f"calibration {current:.3f} uA")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m veegrid.checks.trim_codes")
    parser.add_argument("runs", nargs="?", default=str(RUNS))
    parser.add_argument("--table", default=str(TABLE))
    args = parser.parse_args(argv)
    try:
        table, runs = read_table(args.table), read_runs(args.runs)
    except TrimCodeError as error:
        print(f"trim codes: {error}", file=sys.stderr)
        return 1
    found = faults(table, runs)
    for fault in found:
        print(f"trim codes: {fault}", file=sys.stderr)
    for corner in CORNERS:
        print(f"trim codes: {corner} code {runs[corner][0]}, {runs[corner][1]:.3f} uA on the extracted reference "
              f"against {table[corner][1]:.3f} uA")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
