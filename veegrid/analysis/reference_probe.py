"""Schematic-level probe of ref80u's core for the trim hand design (doc/reference.md).

The core is the PTAT-over-R cell with a VBE/R2 branch on each side: Q1 and eight Q8 units of
the kit's pnp_05v5, R1 from the amplifier's b input to the Q8 emitters, and R2 from each input
to vss. An ideal amplifier feeds both branches the same current. R1 and both R2 are trim
ladders of res_xhigh_po with the [trim] table's base and segments, R2's of a unit that is K
times R1's, and the ladders' switches are nfet_01v8 of the [trim] size.
"""

import argparse
import json
import math
import re
import shutil
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .. import design as design_file
from . import ngspice
from ..blocks import trim_ladder
from . import corners
from .figures import FigureError, read_printed

ROOT = corners.ROOT
RUNS = ROOT / "build" / "reference_probe"
RECORD = ROOT / "doc" / "reference_probe.json"
MIRROR_RUN = ROOT / "doc" / "mirror_run.json"

RESISTOR = trim_ladder.RESISTOR
PNP = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
NFET = "sky130_fd_pr__nfet_01v8"
PNP_RATIO = 8
NINE = ["tt_m40", "tt_27", "tt_125", "ss_m40", "ss_27", "ss_125", "ff_m40", "ff_27", "ff_125"]
TEMPERATURE = ["tt_m40", "tt_27", "tt_125"]
REFERENCE_CODE = 8
SAMPLES = 100
# starting current of the search
ROUGH_DVBE_V = 0.054
ROUGH_VBE_V = 0.7
ROUGH_VBE_SLOPE_V_K = -0.0018
# the search scans down from SCAN_START times the guess in steps of SCAN_FACTOR
SCAN_START = 3.0
SCAN_FACTOR = 0.85
SCAN_STEPS = 20
SEARCH_STEPS = 40
# The search stops on a step below this fraction of the guess, or where v(a) - v(b) is inside
# the 2 uV that it settles to; 2 uV is 2e-5 of the current at the core's 0.1 V per unit of x.
SEARCH_TOLERANCE = 1e-6
SEARCH_FLOOR_V = 2e-6
RUN_TIMEOUT = 300
# A Newton step far from the point can overflow the square in res_xhigh_po's voltage term;
# ngspice reports it and steps back. The point that it reaches is still held to plausible().
OVERFLOW = re.compile(r"^Error: \S+, 2 out of range for \^$")
VBE_RANGE_V = (0.3, 1.0)
R1_DROP_MAX_V = 0.2
MIRROR_UNITS = 8
DAC_UNITS = 1023
STEP_LIMIT_PCT = 2.94
REMAINDER_PCT = 0.53
RON_LIMIT_MV = 0.1
TAIL_SIGMAS = 3
SHARE_RANGE = (0.35, 0.43)
# R2's unit over R1's, searched for the flattest current over temperature at tt
RATIO_GRID = [5.0 + 0.5 * index for index in range(11)]


class ProbeError(RuntimeError):
    pass


@dataclass(frozen=True)
class Ladder:
    unit_w: float
    unit_l: float
    base: int
    segments: int
    switch_w: float
    switch_l: float
    fingers: int

    @classmethod
    def from_design(cls, design):
        trim = design.values["trim"]
        return cls(trim["unit_w_um"], trim["unit_l_um"], trim["base_units"], trim["segments"],
                   trim["switch_w_um"], trim["switch_l_um"], trim["switch_fingers"])

    @property
    def codes(self):
        return 1 << self.segments

    def units(self, code):
        return self.base + code


def temperature(header):
    found = [line.split()[1] for line in header.splitlines() if line.lower().startswith(".temp")]
    if len(found) != 1:
        raise ProbeError("the model set-up has no single .temp line")
    return float(found[0])


def ladder_parts(ladder, switches=True, code=None):
    """trim_ladder's units and switches, named as instances; without switches the ladder is the
    drawn count of units for code, in series."""
    if not switches:
        count = ladder.units(code)
        nodes = ["top"] + [f"n{index}" for index in range(1, count)] + ["bottom"]
        return [(f"Xu{index}", nodes[index], nodes[index + 1], True) for index in range(count)], []
    units, bypasses = trim_ladder.units(ladder.base, ladder.segments, code)
    return ([(f"X{name}", *rest) for name, *rest in units],
            [(f"X{name}", *rest) for name, *rest in bypasses])


def ladder_subckt(name, ladder, unit_l, switches=True, code=None):
    """The ladder with trim_ladder's port order; each unit's M end, the kit model's r0, is its
    lower net, as in the cell."""
    units, bypasses = ladder_parts(ladder, switches, code)
    ports = " ".join(port.name for port in trim_ladder.ports(ladder.segments))
    lines = [f".subckt {name} {ports}"]
    lines += [f"{unit} {lower} {upper} vss {RESISTOR} w={ladder.unit_w:g} l={unit_l:.6g}"
              for unit, upper, lower, _ in units]
    lines += [f"{switch} {drain} {gate} {source} vss {NFET} w={ladder.switch_w:g} l={ladder.switch_l:g} "
              f"nf={ladder.fingers}" for switch, drain, gate, source in bypasses]
    return "\n".join(lines + [".ends"])


def ladder_nodeset(path, ladder, code, top, bottom, switches=True):
    """Starting voltages of a ladder's nodes and of its units' inner nodes, spread evenly over
    the units that the code puts in."""
    units, _ = ladder_parts(ladder, switches, code)
    step = (top - bottom) / sum(carries for *_, carries in units)
    found = {}
    voltage = top
    for unit, upper, lower, carries in units:
        below = voltage - step if carries else voltage
        for node, value in ((upper, voltage), (lower, below)):
            if node not in ("top", "bottom"):
                found[f"{path}.{node}"] = value
        found[f"{path}.{unit.lower()}.t1"] = below
        found[f"{path}.{unit.lower()}.t2"] = voltage
        voltage = below
    return found


def core_subckt(name, r1, r2, segments):
    """The core with its amplifier opened: both branches take gain times v(force)."""
    gates = " ".join(f"g{bit}" for bit in range(segments))
    lines = [f".subckt {name} force a b e8 q8 {gates} gain=1u",
             "Ga 0 a force 0 {gain}",
             "Gb 0 b force 0 {gain}",
             f"Xq1 0 0 a {PNP}"]
    lines += [f"Xq8_{index} 0 0 q8 {PNP}" for index in range(PNP_RATIO)]
    lines += [f"Xr1 b e8 {gates} 0 {r1}", f"Xr2a a 0 {gates} 0 {r2}", f"Xr2b b 0 {gates} 0 {r2}", ".ends"]
    return "\n".join(lines)


def core_deck(header, ladder, r2_unit_l, code, guess_a, switches=True):
    """The core at one code, with the switches or as the bare drawn count of units.

    The ideal amplifier is the current at which its inputs a and b are equal. Both branches are
    forced to the same current, and a bracketed search on it runs one operating point a step,
    each from the forced state. The loop's zero-current state never arises, and no point is reached by
    continuation from the last, which at -40 C led to a false state where the units' bodies sit
    at several volts and the kit's voltage term makes them negative resistors.
    """
    if switches:
        subckts = [ladder_subckt("r1", ladder, ladder.unit_l), ladder_subckt("r2", ladder, r2_unit_l)]
    else:
        subckts = [ladder_subckt("r1", ladder, ladder.unit_l, False, code),
                   ladder_subckt("r2", ladder, r2_unit_l, False, code)]
    subckts.append(core_subckt("core", "r1", "r2", ladder.segments))
    levels = " ".join(trim_ladder.gate_levels(code, ladder.segments, "vdd"))

    # Every operating point starts from an even spread of VBE over the ladders. Started from zero,
    # gmin stepping can settle where units' bodies sit at volts and the kit's voltage term makes
    # them negative resistors, with current circling through a bypass switch.
    kelvin = temperature(header) + 273.15
    vbe = ROUGH_VBE_V + ROUGH_VBE_SLOPE_V_K * (kelvin - 300.15)
    emitter = vbe - ROUGH_DVBE_V * kelvin / 300.15
    start = {"a": vbe, "b": vbe, "e8": emitter, "q8": emitter}
    start.update(ladder_nodeset("xcore.xr1", ladder, code, vbe, emitter, switches))
    start.update(ladder_nodeset("xcore.xr2a", ladder, code, vbe, 0.0, switches))
    start.update(ladder_nodeset("xcore.xr2b", ladder, code, vbe, 0.0, switches))
    nodesets = [f".nodeset v({node})={value:.4f}" for node, value in start.items()]

    lines = [header.rstrip("\n"), ".option reltol=1e-7 abstol=1e-15 vntol=1e-9", "Vsupply vdd 0 {vdd}",
             "Vforce force 0 1"] + subckts + [
        f"Xcore force a b e8 q8 {levels} core gain={guess_a:.6g}",
        "Vptat e8 q8 0",
        *nodesets,
        ".control", "set num_threads=1",
        # the search's state lives in the const plot, which every operating point can reach
        f"let xh = {SCAN_START:g}", "let xl = 0", "let xm = 0", "let xp = 0", "let dh = 0", "let dl = 0",
        "let dm = 0", "let side = 0", "let k = 0", "let converged = 0",
        # scan down from a current above the point until v(a) - v(b) turns positive
        "alter vforce = $&const.xh", "op", "let const.dh = v(a) - v(b)",
        f"let const.xl = const.xh * {SCAN_FACTOR:g}", "alter vforce = $&const.xl", "op",
        "let const.dl = v(a) - v(b)",
        f"while const.dl <= 0 & const.k < {SCAN_STEPS}",
        "  let const.xh = const.xl", "  let const.dh = const.dl",
        f"  let const.xl = const.xl * {SCAN_FACTOR:g}", "  alter vforce = $&const.xl", "  op",
        "  let const.dl = v(a) - v(b)", "  let const.k = const.k + 1",
        "end",
        # Illinois regula falsi inside the bracket
        "let const.k = 0",
        f"while const.dh < 0 & const.dl > 0 & const.k < {SEARCH_STEPS}",
        "  let const.xp = const.xm",
        "  let const.xm = const.xl - const.dl * (const.xh - const.xl) / (const.dh - const.dl)",
        "  alter vforce = $&const.xm", "  op", "  let const.dm = v(a) - v(b)", "  let const.k = const.k + 1",
        f"  if abs(const.dm) < {SEARCH_FLOOR_V:g} | abs(const.xm - const.xp) < {SEARCH_TOLERANCE:g} * const.xm",
        "    let const.converged = 1",
        "    break",
        "  end",
        "  if const.dm > 0",
        "    let const.xl = const.xm", "    let const.dl = const.dm",
        "    if const.side = 1", "      let const.dh = const.dh / 2", "    end",
        "    let const.side = 1",
        "  else",
        "    let const.xh = const.xm", "    let const.dh = const.dm",
        "    if const.side = -1", "      let const.dl = const.dl / 2", "    end",
        "    let const.side = -1",
        "  end",
        "end",
        f"let branch = const.xm * {guess_a:.6g}", "let ptat = i(vptat)", "let vbe = v(a)", "let ve8 = v(e8)",
        "let r1_drop = v(b) - v(e8)", "let converged = const.converged",
        "print branch", "print ptat", "print vbe", "print ve8", "print r1_drop", "print converged",
        ".endc", ".end"]
    return "\n".join(lines) + "\n", ["branch", "ptat", "vbe", "ve8", "r1_drop", "converged"]


def op_deck(header, elements, measures):
    """One operating point; measures maps each printed name to its expression."""
    control = [".control", "set num_threads=1", "op"]
    for name, expression in measures.items():
        control += [f"let {name} = {expression}", f"print {name}"]
    lines = [header.rstrip("\n"), ".option reltol=1e-7 abstol=1e-15 vntol=1e-9"] + elements + control
    return "\n".join(lines + [".endc", ".end"]) + "\n", list(measures)


def unit_deck(header, ladder, lengths):
    """Resistance of single res_xhigh_po units of the ladder's width at 1 uA, near VBE."""
    elements, measures = [], {}
    for index, length in enumerate(lengths):
        elements += [f"Vlow{index} low{index} 0 0.7", f"Iu{index} 0 high{index} 1u",
                     f"Xu{index} high{index} low{index} 0 {RESISTOR} w={ladder.unit_w:g} l={length:g}"]
        measures[f"r_{index}"] = f"(v(high{index}) - v(low{index})) / 1u"
    return op_deck(header, elements, measures)


def switch_deck(header, ladder, sources):
    """On-resistance of one bypass switch, gate at vdd, source at each voltage, 1 mV across it."""
    elements, measures = ["Vg g 0 {vdd}"], {}
    for index, source in enumerate(sources):
        elements += [f"Vs{index} s{index} 0 {source:.6g}", f"Vd{index} d{index} 0 {source + 1e-3:.6g}",
                     f"Xm{index} d{index} g s{index} 0 {NFET} w={ladder.switch_w:g} l={ladder.switch_l:g} "
                     f"nf={ladder.fingers}"]
        measures[f"ron_{index}"] = f"1e-3 / (-i(vd{index}))"
    return op_deck(header, elements, measures)


def run(folder, deck, names):
    """One ngspice run in its own folder; returns the printed values."""
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    try:
        stdout = ngspice.batch(folder, deck, RUN_TIMEOUT, OVERFLOW)
    except ngspice.NgspiceError as error:
        raise ProbeError(str(error)) from None
    try:
        values = read_printed(stdout, names)
    except FigureError as error:
        raise ProbeError(f"{folder}: {error}") from None
    if "converged" in values:
        plausible(folder, values)
    return values


def plausible(folder, values):
    """A core's operating point must be converged and physical."""
    problems = []
    if values["converged"] != 1:
        problems.append(f"the search for v(a) = v(b) did not converge in {SEARCH_STEPS} steps")
    if not 0 < values["ptat"] < values["branch"]:
        problems.append(f"PTAT current {values['ptat']:.4g} A is not between 0 and the branch's")
    if not VBE_RANGE_V[0] < values["vbe"] < VBE_RANGE_V[1]:
        problems.append(f"VBE {values['vbe']:.4g} V is outside {VBE_RANGE_V}")
    if not 0 < values["r1_drop"] < R1_DROP_MAX_V:
        problems.append(f"R1 drops {values['r1_drop']:.4g} V")
    if problems:
        raise ProbeError(f"{folder}: " + "; ".join(problems))


def run_all(jobs, workers):
    """jobs maps a folder name to (deck, names); each runs in its own folder under RUNS."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {name: pool.submit(run, RUNS / name, deck, names) for name, (deck, names) in jobs.items()}
        return {name: future.result() for name, future in futures.items()}


def unit_fit(header, ladder):
    """Unit resistance a + b l at tt_27; res_xhigh_po's body is linear in its length."""
    values = run(RUNS / "unit", *unit_deck(header, ladder, [1.0, 2.0]))
    slope = values["r_1"] - values["r_0"]
    return values["r_0"] - slope, slope


def rough_current(ladder, fit, ratio):
    """Branch current at code 8 from kT/q ln 8 over R1 and a rough VBE over R2."""
    offset, slope = fit
    r1 = ladder.units(REFERENCE_CODE) * (offset + slope * ladder.unit_l)
    return ROUGH_DVBE_V / r1 + ROUGH_VBE_V / (ratio * r1)


def flattest_ratio(headers, ladder, fit, workers):
    """R2's unit over R1's that gives equal current at -40 and 125 C at tt, by interpolation
    over RATIO_GRID."""
    offset, slope = fit
    r1_unit = offset + slope * ladder.unit_l
    lengths = {ratio: (ratio * r1_unit - offset) / slope for ratio in RATIO_GRID}
    jobs = {}
    for corner in ("tt_m40", "tt_125"):
        for ratio, length in lengths.items():
            jobs[f"ratio_{corner}_{ratio:.2f}"] = core_deck(headers[corner], ladder, length, REFERENCE_CODE,
                                                            rough_current(ladder, fit, ratio), switches=False)
    values = run_all(jobs, workers)
    drift = []
    for ratio in RATIO_GRID:
        cold = values[f"ratio_tt_m40_{ratio:.2f}"]["branch"]
        hot = values[f"ratio_tt_125_{ratio:.2f}"]["branch"]
        drift.append((ratio, hot / cold - 1))
    for (low, low_drift), (high, high_drift) in zip(drift, drift[1:]):
        if low_drift == 0 or (low_drift > 0) != (high_drift > 0):
            ratio = low + (high - low) * low_drift / (low_drift - high_drift)
            return ratio, (ratio * r1_unit - offset) / slope, drift
    raise ProbeError(f"no R2/R1 ratio in {RATIO_GRID[0]} to {RATIO_GRID[-1]} balances -40 and 125 C: {drift}")


def mirror_sigma_pct(path=MIRROR_RUN):
    """Full-scale mismatch that cc_mirror adds: the mean of 1023 units against the mean of its
    8 diode units, scaled from the mirror study's one unit against 8."""
    try:
        record = json.loads(Path(path).read_text())
        sigma = float(record["sigma_pct"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ProbeError(f"{path}: no mirror sigma ({error})") from None
    return sigma * math.sqrt((1 / DAC_UNITS + 1 / MIRROR_UNITS) / (1 + 1 / MIRROR_UNITS))


def largest_step_pct(currents):
    return max(100 * (currents[code] / currents[code + 1] - 1) for code in range(len(currents) - 1))


def probe(design, workers, samples=SAMPLES):
    ladder = Ladder.from_design(design)
    headers = {name: corners.corner_header(name) for name in NINE}
    mismatch = corners.sample_headers("tt_27", samples)

    # unit and the R2/R1 ratio
    fit = unit_fit(headers["tt_27"], ladder)
    ratio, r2_unit_l, drift = flattest_ratio(headers, ladder, fit, workers)
    codes = range(ladder.codes)

    # every code at the nine corners, with the switches and as the bare drawn count
    first = run(RUNS / "guess", *core_deck(headers["tt_27"], ladder, r2_unit_l, REFERENCE_CODE,
                                           rough_current(ladder, fit, ratio)))
    guess = first["branch"]
    jobs = {}
    for corner in NINE:
        for code in codes:
            scaled = guess * ladder.units(REFERENCE_CODE) / ladder.units(code)
            jobs[f"switched_{corner}_{code:02d}"] = core_deck(headers[corner], ladder, r2_unit_l, code, scaled)
            jobs[f"drawn_{corner}_{code:02d}"] = core_deck(headers[corner], ladder, r2_unit_l, code, scaled,
                                                           switches=False)
    for index, header in enumerate(mismatch, start=1):
        jobs[f"sample_{index:03d}"] = core_deck(header, ladder, r2_unit_l, REFERENCE_CODE, guess)
    values = run_all(jobs, workers)

    def series(kind, corner, name="branch"):
        return [values[f"{kind}_{corner}_{code:02d}"][name] for code in codes]

    # tail: core mismatch at tt_27 with the mirror's share added in quadrature
    drawn = [values[f"sample_{index:03d}"]["branch"] for index in range(1, samples + 1)]
    core_sigma = 100 * statistics.stdev(drawn) / statistics.mean(drawn)
    mirror_sigma = mirror_sigma_pct()
    tail = TAIL_SIGMAS * math.hypot(core_sigma, mirror_sigma)

    # the target is the tt_27 current at the code that centres the nine corners in the range
    switched = {corner: series("switched", corner) for corner in NINE}
    nominal = switched["tt_27"]
    # the weakest corner at code 0 and the strongest at code 15, each less its tail, bound the target
    ceiling = min(switched[corner][0] for corner in NINE) * (1 - tail / 100)
    floor = max(switched[corner][-1] for corner in NINE) * (1 + tail / 100)
    target = math.sqrt(ceiling * floor)
    # nominal code on the 1/(base + code) scale of the tt_27 currents
    scale = nominal[REFERENCE_CODE] * ladder.units(REFERENCE_CODE)
    nominal_code = scale / target - ladder.base

    rows = {}
    for corner in NINE:
        currents = switched[corner]
        ideal = series("drawn", corner)
        ptat = series("switched", corner, "ptat")
        trimmed = min(codes, key=lambda code: abs(currents[code] / target - 1))
        ratio_error = max(abs(currents[code] / currents[REFERENCE_CODE] / (ideal[code] / ideal[REFERENCE_CODE]) - 1)
                          for code in codes)
        rows[corner] = {
            "current_code0_ua": 1e6 * currents[0],
            "current_code8_ua": 1e6 * currents[REFERENCE_CODE],
            "current_code15_ua": 1e6 * currents[-1],
            "ptat_share_code8": ptat[REFERENCE_CODE] / currents[REFERENCE_CODE],
            "vbe_v": values[f"switched_{corner}_{trimmed:02d}"]["vbe"],
            "r1_bottom_v": values[f"switched_{corner}_{trimmed:02d}"]["ve8"],
            "ptat_ua": 1e6 * ptat[trimmed],
            "trim_code": trimmed,
            "trimmed_error_pct": 100 * (currents[trimmed] / target - 1),
            "largest_step_pct": largest_step_pct(currents),
            "drawn_largest_step_pct": largest_step_pct(ideal),
            "monotonic": all(currents[code] > currents[code + 1] for code in range(len(currents) - 1)),
            "switch_ratio_error_pct": 100 * ratio_error,
        }

    # switch on-resistance where each ladder sits, at the code each corner trims to
    ron = {}
    for corner in ("ss_m40", "ff_125"):
        row = rows[corner]
        r2_top = row["vbe_v"] * ((1 << ladder.segments) - 2) / ladder.units(ladder.codes - 1)
        sources = {"r1": row["r1_bottom_v"], "r2_bottom": 0.0, "r2_top": r2_top}
        found = run(RUNS / f"switch_{corner}", *switch_deck(headers[corner], ladder, list(sources.values())))
        ron[corner] = {place: {"source_v": voltage, "ron_ohm": found[f"ron_{index}"]}
                       for index, (place, voltage) in enumerate(sources.items())}
        ron[corner]["r1"]["ron_times_ptat_mv"] = 1e3 * found["ron_0"] * row["ptat_ua"] * 1e-6

    offset, slope = fit
    r1_unit = offset + slope * ladder.unit_l
    r2_unit = offset + slope * r2_unit_l
    spread = max(rows[c]["current_code8_ua"] for c in NINE) / min(rows[c]["current_code8_ua"] for c in NINE)
    temperature = [rows[c]["current_code8_ua"] for c in TEMPERATURE]
    switch_take = max(rows[c]["switch_ratio_error_pct"] for c in NINE)
    return {
        "written_by": "python3 -m veegrid.analysis.reference_probe (make reference-probe); do not edit",
        "ladder": {"unit_w_um": ladder.unit_w, "unit_l_um": ladder.unit_l, "base_units": ladder.base,
                   "segments": ladder.segments, "switch_w_um": ladder.switch_w, "switch_l_um": ladder.switch_l,
                   "switch_fingers": ladder.fingers},
        "unit_fit_ohm": {"offset": offset, "per_um": slope},
        "r1_unit_ohm": r1_unit,
        "r2_unit_ohm": r2_unit,
        "r2_unit_l_um": r2_unit_l,
        "r2_over_r1": ratio,
        "ratio_drift": [{"r2_over_r1": k, "hot_over_cold_minus_1": d} for k, d in drift],
        "nominal_code": nominal_code,
        "r1_nominal_ohm": r1_unit * (ladder.base + nominal_code),
        "r2_nominal_ohm": r2_unit * (ladder.base + nominal_code),
        "core_current_ua": 1e6 * target,
        "ptat_share_tt_27": rows["tt_27"]["ptat_share_code8"],
        "temperature_spread_tt_pct": 100 * (max(temperature) / min(temperature) - 1),
        "corner_spread": spread,
        "core_sigma_pct": core_sigma,
        "mirror_sigma_pct": mirror_sigma,
        "tail_pct": tail,
        "samples": samples,
        "seeds": [1, samples],
        "range": ladder.units(ladder.codes - 1) / ladder.base,
        "spread_with_tail": spread * (1 + tail / 100) / (1 - tail / 100),
        "reach_margin_pct": 100 * (ceiling / target - 1),
        "largest_step_pct": max(rows[c]["largest_step_pct"] for c in NINE),
        "switch_take_pct": switch_take,
        "corners": rows,
        "switch": ron,
    }


def check(record):
    """Faults of the hand design: the limits that the record must meet."""
    faults = []
    if record["largest_step_pct"] > STEP_LIMIT_PCT:
        faults.append(f"largest step {record['largest_step_pct']:.3f} % is above {STEP_LIMIT_PCT} %")
    if record["reach_margin_pct"] < 0:
        faults.append(f"codes 0 and 15 miss the target by {-record['reach_margin_pct']:.2f} % at the corners "
                      f"with the {record['tail_pct']:.2f} % tail")
    if record["switch_take_pct"] > REMAINDER_PCT:
        faults.append(f"the switches take {record['switch_take_pct']:.3f} % of the {REMAINDER_PCT} % remainder")
    r1 = record["switch"]["ss_m40"]["r1"]["ron_times_ptat_mv"]
    if r1 > RON_LIMIT_MV:
        faults.append(f"R1's switch gives Ron I_PTAT = {r1:.3f} mV at ss_m40, above {RON_LIMIT_MV} mV")
    share = record["ptat_share_tt_27"]
    if not SHARE_RANGE[0] <= share <= SHARE_RANGE[1]:
        faults.append(f"PTAT share {share:.3f} lies outside {SHARE_RANGE[0]} to {SHARE_RANGE[1]}")
    if not all(row["monotonic"] for row in record["corners"].values()):
        faults.append("the current does not fall with the code at every corner")
    return faults


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m veegrid.analysis.reference_probe")
    parser.add_argument("--design", default=str(design_file.DEFAULT_PATH))
    parser.add_argument("--workers", type=int, default=4)
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--out", default=str(RECORD))
    args = parser.parse_args(argv)
    try:
        record = probe(design_file.load(args.design), args.workers, args.samples)
    except (ProbeError, corners.CornerError, design_file.DesignError) as error:
        print(f"reference_probe: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(json.dumps(record, indent=1) + "\n")
    print(json.dumps({key: value for key, value in record.items() if key not in ("corners", "ratio_drift")},
                     indent=1))
    faults = check(record)
    for fault in faults:
        print(f"reference_probe: fault of the hand design: {fault}", file=sys.stderr)
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
