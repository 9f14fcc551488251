"""Sizing of the bias decoupling by the thesis's equation 7.5, and the extracted tile against the kit."""

import argparse
import math
import os
import re
import sys
import tempfile
from pathlib import Path

from .. import design as design_file
from . import mismatch
from ..layout.rules import RULE
from .figures import FigureError, agreement

ROOT = Path(__file__).resolve().parent.parent.parent
EXTRACTED = ROOT / "build" / "extracted" / "bias_decap.spice"
KIT = "sky130A/libs.tech"

# camimc (F/um2) and cpmimc (F/um) of cap_mim_m3_1 at the typical and the low capacitor corner
MIM_FILES = {
    "typical": "ngspice/r+c/res_typical__cap_typical__lin.spice",
    "low": "ngspice/r+c/res_low__cap_low__lin.spice",
}
TECH_FILE = "magic/sky130A.tech"

HD2_TARGET_DBC = -80.0
TOLERANCE = 0.10
FREQUENCY_HZ = 1e6


def kit_file(relative):
    root = os.environ.get("PDK_ROOT")
    path = Path(root or "") / KIT / relative
    if not root or not path.is_file():
        raise FigureError(f"kit file not found at {path}")
    return path


def mim_coefficients(corner="typical"):
    """Area (fF/um2) and perimeter (fF/um) capacitance of cap_mim_m3_1 from the kit's camimc and cpmimc."""
    path = kit_file(MIM_FILES[corner])
    text = path.read_text()
    values = []
    for name in ("camimc", "cpmimc"):
        found = re.findall(rf"^\+?\s*{name}\s*=\s*(\S+)", text, re.M)
        if len(found) != 1:
            raise FigureError(f"{path}: {name} is set {len(found)} times")
        try:
            value = float(found[0]) * 1e15
        except ValueError:
            raise FigureError(f"{path}: {name} is not a number: {found[0]!r}") from None
        if not (math.isfinite(value) and value > 0):
            raise FigureError(f"{path}: {name} must be positive, got {found[0]}")
        values.append(value)
    return tuple(values)


def mim_ff(w, l, corner="typical"):
    area, perimeter = mim_coefficients(corner)
    return area * w * l + perimeter * 2 * (w + l)


def met2_coupling_af_um(spacing):
    """Largest met2 to met2 coupling per um at spacing over the kit's Magic extraction corners.

    Magic takes a sidewall rule 'defaultsidewall allm2 metal2 C offset' as C / (spacing + offset).
    """
    path = kit_file(TECH_FILE)
    rules = re.findall(r"^\s*defaultsidewall\s+allm2\s+metal2\s+(\S+)\s+(\S+)\s*$", path.read_text(), re.M)
    if not rules:
        raise FigureError(f"{path}: no met2 sidewall rule")
    try:
        return max(float(coefficient) / (spacing + float(offset)) for coefficient, offset in rules)
    except ValueError:
        raise FigureError(f"{path}: met2 sidewall rule is not numeric: {rules}") from None


def hd2_dbc(coupling_ff, bias_ff, high_v, overdrive_v):
    """HD2 of a full-scale sine when the thermometer outputs couple coupling_ff in all into the bias node.

    Equation 7.5 gives HD2 = (g_m / I) V_H C / (4 C_bias) for that sine, and g_m / I = 2 / V_ov.
    """
    if min(coupling_ff, bias_ff, high_v, overdrive_v) <= 0:
        raise FigureError("coupling, bias capacitance, logic high and overdrive must be positive")
    return 20 * math.log10(high_v * coupling_ff / (2 * overdrive_v * bias_ff))


def sizing(design, tiles=None):
    """The coupling estimate, the bias capacitance that meets HD2_TARGET_DBC, and the tiles' figures."""
    size = design.values["bias_decap"]
    tiles = size["tiles"] if tiles is None else tiles
    per_um = met2_coupling_af_um(RULE["m2.2"])
    coupling = size["decoder_run_um"] * per_um / 1000
    high_v, overdrive = design["dac.supply_v"], design["overdrive.source_v"]
    needed = high_v * coupling / (2 * overdrive * 10 ** (HD2_TARGET_DBC / 20))
    figures = {"coupling_af_um": per_um, "coupling_ff": coupling, "needed_ff": needed, "tiles": tiles}
    for corner in MIM_FILES:
        bias = tiles * mim_ff(size["cap_w_um"], size["cap_l_um"], corner)
        figures[f"bias_{corner}_ff"] = bias
        figures[f"hd2_{corner}_dbc"] = hd2_dbc(coupling, bias, high_v, overdrive)
    return figures


def read_subckt(path, cell, ports):
    """Text of an extracted netlist; its subcircuit must be cell with exactly ports, and end."""
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"extracted netlist {path} not found; run signoff extract first")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise FigureError(f"{path} is not text") from None
    header = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.M | re.I)
    if header is None:
        raise FigureError(f"{path} has no .subckt {cell}")
    if header.group(1).split() != list(ports):
        raise FigureError(f"{path}: {cell} has ports {header.group(1).strip()}, not {' '.join(ports)}")
    if not re.search(rf"^\.ends(\s+{re.escape(cell)})?\s*$", text[header.end():], re.M | re.I):
        raise FigureError(f"{path}: .subckt {cell} does not end")
    return text


def measured_ff(path, cell="bias_decap", ports=("vb", "vss"), folder=None):
    """Capacitance from the first port to the second, grounded, as ngspice sees it at the typical corner."""
    read_subckt(path, cell, ports)
    deck = "\n".join([
        f"* capacitance of {cell}",
        f".lib {mismatch.models()} tt",
        f".include {Path(path).resolve()}",
        "Vtop top 0 dc 0 ac 1",
        f"Xdut top 0 {cell}",
        ".control", "set num_threads=1", f"ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}",
        f"let cap = imag(-i(vtop)) / (2 * pi * {FREQUENCY_HZ:g})", "print cap", ".endc", ".end", ""])
    with tempfile.TemporaryDirectory() as scratch:
        try:
            values = mismatch.run_deck(folder or scratch, deck, 1, ["cap"])
        except mismatch.MismatchError as error:
            raise FigureError(f"{path}: {error}") from None
    return values["cap"] * 1e15


def check_extracted(path, w, l, folder=None):
    """Measured and hand capacitance of an extracted tile; raises unless they agree within TOLERANCE."""
    measured = measured_ff(path, folder=folder)
    hand = mim_ff(w, l)
    return measured, hand, agreement(measured, hand, TOLERANCE)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m veegrid.analysis.decap")
    parser.add_argument("--design", default=str(design_file.DEFAULT_PATH))
    parser.add_argument("--netlist", default=str(EXTRACTED))
    args = parser.parse_args(argv)
    try:
        design = design_file.load(args.design)
        figures = sizing(design)
        size = design.values["bias_decap"]
        measured, hand, ratio = check_extracted(args.netlist, size["cap_w_um"], size["cap_l_um"])
    except (design_file.DesignError, FigureError) as error:
        print(f"veegrid.analysis.decap: {error}", file=sys.stderr)
        return 1
    print(f"coupling {figures['coupling_af_um']:.1f} aF/um, estimate {figures['coupling_ff']:.3f} fF")
    print(f"bias capacitance needed {figures['needed_ff'] / 1000:.2f} pF")
    for corner in MIM_FILES:
        print(f"{figures['tiles']} tiles at the {corner} corner: {figures[f'bias_{corner}_ff'] / 1000:.2f} pF, "
              f"HD2 {figures[f'hd2_{corner}_dbc']:.1f} dBc")
    print(f"extracted tile {measured:.1f} fF, hand {hand:.1f} fF, ratio {ratio:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
