"""Drop on the array's vss mesh at full scale, from a DC run of the extracted cs_array."""

import argparse
import json
import re
import sys
import tempfile
from pathlib import Path

import numpy as np

from .. import build
from .. import design as design_file
from ..blocks import cs_array, tiler
from . import mismatch
from .decap import read_subckt
from .figures import FigureError
from .gradient import GradientError, codes, end_point_inl, owner_counts, worst_inl

ROOT = Path(__file__).resolve().parent.parent.parent
EXTRACTED = ROOT / "build" / "extracted" / "cs_array.spice"
HEADER = ROOT / "build" / "signoff" / "dac10_ci" / "spec" / "rout" / "tt_27" / "run.sp"
RECORD = ROOT / "doc" / "cs_array_run.json"
NFET = "sky130_fd_pr__nfet_01v8"

# a drop whose hand INL passes this is a fault of the mesh
INL_LIMIT_LSB = 0.1
QUADRATIC = 0.01

HEADER_CARDS = (".param", ".include", ".lib", ".option", ".temp")


def model_header(path):
    """The model cards that signoff writes at the head of a bench's run.sp, up to the project's own files."""
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"no signoff deck at {path}; run signoff run signoff/dac10_ci.toml --only spec first")
    lines = path.read_text(errors="replace").splitlines()[1:]
    header = []
    for line in lines:
        words = line.split()
        if not words or words[0].lower() not in HEADER_CARDS:
            break
        if words[0].lower() == ".include" and "sky130A" not in line:
            break
        header.append(line)
    if not any(line.lower().startswith(".temp") for line in header) or not any("sky130A" in line for line in header):
        raise FigureError(f"{path} does not start with signoff's model header (.include of the kit and .temp)")
    return header


def devices(text, cell=cs_array.NAME):
    """Drain, gate, source and body node of every transistor of the extracted cell."""
    body = text[re.search(rf"^\.subckt\s+{re.escape(cell)}\b.*$", text, re.M | re.I).end():]
    body = body[:re.search(r"^\.ends", body, re.M | re.I).start()].replace("\n+", " ")
    found = []
    for line in body.splitlines():
        words = line.split()
        if words and words[0][0] in "Xx" and NFET in words:
            nodes = words[1:words.index(NFET)]
            if len(nodes) != 4:
                raise FigureError(f"{words[0]} has {len(nodes)} nodes, not 4")
            found.append(tuple(nodes))
    return found


def net(node):
    return node.split("__")[0]


def sort_devices(found, seg):
    """Units by drain net, and the dummies' source nodes; the counts must be the array's."""
    units = [nodes for nodes in found if net(nodes[0]) != "vss"]
    dummies = [nodes for nodes in found if net(nodes[0]) == "vss"]
    wrong = [nodes for nodes in units if net(nodes[1]) != "vb1" or net(nodes[2]) != "vss"]
    if wrong:
        raise FigureError(f"{len(wrong)} units are not on vb1 and vss, the first {' '.join(wrong[0])}")
    if any({net(node) for node in nodes} != {"vss"} for nodes in dummies):
        raise FigureError("a dummy has a terminal off vss")
    expected = {cs_array.net_of(owner): count
                for owner, count in owner_counts(tiler.BITS, seg).items()}
    counted = {}
    for nodes in units:
        counted[net(nodes[0])] = counted.get(net(nodes[0]), 0) + 1
    if counted != expected:
        missing = sorted(set(expected) ^ set(counted)) or [name for name in expected if expected[name] != counted[name]]
        raise FigureError(f"the extracted units do not hold the owners of SEG {seg}: {', '.join(missing[:4])}")
    return units, dummies


def deck(header, text, units, edge, current_ua, cell=cs_array.NAME):
    """The array inlined at the top, every drain and vb1 on one node fed with the full current, so
    that each unit runs as a diode at its share, and the vss pin and the edge nodes held at 0 V."""
    body = text[re.search(rf"^\.subckt\s+{re.escape(cell)}\b.*$", text, re.M | re.I).end():]
    body = body[:re.search(r"^\.ends", body, re.M | re.I).start()].strip("\n")
    nets = sorted({net(nodes[0]) for nodes in units})
    # the circuit is thousands of resistors among a few thousand nodes, which KLU solves in seconds
    lines = [f"* vss drop of {cell} at full scale", *header, ".options klu", body, "Vvss vss 0 0", "Vgate vb1 drains 0"]
    lines += [f"V{name} {name} drains 0" for name in nets]
    lines += [f"Vedge{index} {node} 0 0" for index, node in enumerate(sorted(set(edge) - {"vss"}))]
    lines += [f"Ifull 0 drains {current_ua:g}u", ".control", "set num_threads=1", "op"]
    sources = sorted({nodes[2] for nodes in units})
    for index, node in enumerate(sources):
        lines += [f"let s{index} = v({node})", f"print s{index}"]
    for name in nets:
        lines += [f"let i_{name} = -i(v{name})", f"print i_{name}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), sources, nets


def quadratic_lsb(design, seg):
    """INL in LSB that the gradient model's quadratic term alone gives at 1 % from the centre to L/2."""
    grid = cs_array.pitch(design)
    units = [(unit.x, unit.y, unit.owner) for unit in tiler.placement(seg, grid.x, grid.y)]
    return worst_inl(units, tiler.BITS, seg, g1=0.0, g2=QUADRATIC)[0]


def hand_inl(spread_v, overdrive_v, quadratic_lsb):
    """INL in LSB that a drop of spread_v from the centre adds, taken as the quadratic term.

    A unit whose source sits spread_v higher loses 2 spread_v / overdrive_v of its current, and
    the gradient model gives quadratic_lsb for a 1 % loss at the centre against L/2.
    """
    if overdrive_v <= 0 or spread_v < 0 or quadratic_lsb < 0:
        raise FigureError("the overdrive must be positive, and the spread and sensitivity not negative")
    return quadratic_lsb * (2 * spread_v / overdrive_v) / QUADRATIC


def owner_inl(currents, seg):
    """End-point INL in LSB of every code from the owners' currents, the spare aside."""
    owners, table = codes(tiler.BITS, seg)
    weights = np.array([currents[cs_array.net_of(owner)] if owner != "spare" else 0.0 for owner in owners])
    try:
        return end_point_inl(table @ weights)
    except GradientError as error:
        raise FigureError(str(error)) from None


def run(folder, header, text, units, edge, current_ua, seg):
    spice, sources, nets = deck(header, text, units, edge, current_ua)
    names = [f"s{index}" for index in range(len(sources))] + [f"i_{name}" for name in nets]
    try:
        values = mismatch.run_deck(folder, spice, 1, names)
    except mismatch.MismatchError as error:
        raise FigureError(str(error)) from None
    volts = [values[f"s{index}"] for index in range(len(sources))]
    currents = {name: values[f"i_{name}"] for name in nets}
    inl, code = owner_inl(currents, seg)

    # the MSB cells' mean source potentials, and how far single units stray from their cell's mean
    at = dict(zip(sources, volts))
    cells = {}
    for nodes in units:
        if net(nodes[0]).startswith("k"):
            cells.setdefault(net(nodes[0]), []).append(at[nodes[2]])
    means = {name: sum(found) / len(found) for name, found in cells.items()}
    stray = max(abs(volt - means[name]) for name, found in cells.items() for volt in found)
    return {"highest_uv": max(volts) * 1e6, "lowest_uv": min(volts) * 1e6,
            "spread_uv": (max(volts) - min(volts)) * 1e6, "drawn_ma": sum(currents.values()) * 1000,
            "cell_span_uv": (max(means.values()) - min(means.values())) * 1e6, "stray_uv": stray * 1e6,
            "simulated_inl_lsb": inl, "simulated_inl_code": code}


def measure(netlist, header_path, design, seg, folder):
    """Both feeds: the edge, every terminal of every dummy and the vss pin held at 0 V, and the pin alone."""
    text = read_subckt(netlist, cs_array.NAME, [port.name for port in cs_array.ports(seg)])
    units, dummies = sort_devices(devices(text), seg)
    header = model_header(header_path)
    current = len(units) * design["dac.lsb_current_ua"]
    overdrive, quadratic = design["overdrive.source_v"], quadratic_lsb(design, seg)
    figures = {"seg": seg, "units": len(units), "dummies": len(dummies), "current_ma": current / 1000,
               "overdrive_v": overdrive, "quadratic_lsb": quadratic}
    for feed, edge in zip(FEEDS, ([node for nodes in dummies for node in nodes], [])):
        found = run(Path(folder) / feed, header, text, units, edge, current, seg)
        found["hand_inl_lsb"] = hand_inl(found["spread_uv"] * 1e-6, overdrive, quadratic)
        figures[feed] = found
    return figures


FEEDS = ("edge", "pin")


def judge(figures):
    """The fault of a mesh whose drop, from either feed, adds more than INL_LIMIT_LSB by hand."""
    feed = max(FEEDS, key=lambda name: figures[name]["hand_inl_lsb"])
    inl = figures[feed]["hand_inl_lsb"]
    if inl > INL_LIMIT_LSB:
        return f"fed at the {feed}, the drop adds {inl:.3f} LSB by hand, more than {INL_LIMIT_LSB} LSB: mend the mesh"
    return None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m veegrid.analysis.vss_drop")
    parser.add_argument("--design", default=str(design_file.DEFAULT_PATH))
    parser.add_argument("--netlist", default=str(EXTRACTED))
    parser.add_argument("--header", default=str(HEADER), help="a signoff deck at tt_27 whose model header is used")
    parser.add_argument("--seg", type=int)
    parser.add_argument("--record", action="store_true", help=f"write the figures to {RECORD.relative_to(ROOT)}")
    args = parser.parse_args(argv)
    try:
        design = design_file.load(args.design)
        seg = build.segmentation(design, args.seg)
        with tempfile.TemporaryDirectory() as scratch:
            figures = measure(args.netlist, args.header, design, seg, scratch)
    except (design_file.DesignError, FigureError, tiler.TilerError) as error:
        print(f"veegrid.analysis.vss_drop: {error}", file=sys.stderr)
        return 1
    print(f"{figures['units']} units at {figures['current_ma']:.2f} mA; a 1 % quadratic gradient gives "
          f"{figures['quadratic_lsb']:.4f} LSB")
    for feed in FEEDS:
        found = figures[feed]
        print(f"fed at the {feed}: {found['drawn_ma']:.3f} mA drawn, unit sources {found['lowest_uv']:.1f} to "
              f"{found['highest_uv']:.1f} uV, drop {found['spread_uv']:.1f} uV, MSB cell means within "
              f"{found['cell_span_uv']:.1f} uV, units up to {found['stray_uv']:.1f} uV off their cell's mean, "
              f"hand INL {found['hand_inl_lsb']:.4f} LSB, "
              f"simulated INL {found['simulated_inl_lsb']:.4f} LSB at code {found['simulated_inl_code']}")
    if args.record:
        record = {**figures, "written_by": "python3 -m veegrid.analysis.vss_drop --record (make vss-drop); do not edit"}
        RECORD.write_text(json.dumps(record, indent=1) + "\n")
    fault = judge(figures)
    if fault:
        print(f"veegrid.analysis.vss_drop: {fault}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
