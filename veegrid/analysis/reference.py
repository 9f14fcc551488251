"""ref80u's benches: the static solution at every trim code, the loop gain by Middlebrook's double
injection, the start-up's trip point and the start-up from a supply ramp (doc/reference.md)."""

import argparse
import json
import math
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

from .. import build
from .. import design as design_file
from ..blocks import pnp_group, ref80u
from ..netlist import Cell
from . import corners, ngspice, reference_probe
from .figures import FigureError, read_printed

ROOT = corners.ROOT
RUNS = ROOT / "build" / "reference"
RECORD = ROOT / "doc" / "reference_run.json"
PROBE = ROOT / "doc" / "reference_probe.json"
MIRROR_RUN = ROOT / "doc" / "mirror_run.json"
SPICE = ROOT / "build" / "spice"
STARTUP_DECK = ROOT / "benches" / "startup.sp"

SHORT_FORM = ("signoff/dac10_ci.toml", ["tt_27", "ss_m40", "ss_125", "ff_m40", "ff_125"])
REFERENCE_CODE = 8
# the loop is broken at the codes that put the most and the fewest units in the ladders, and at
# the middle one
LOOP_CODES = (0, REFERENCE_CODE, 15)
RUN_TIMEOUT = 600

PFET_ID = "@m.xdut.x{name}.msky130_fd_pr__pfet_01v8[{field}]"
NFET_ID = "@m.xdut.x{name}.msky130_fd_pr__nfet_01v8[{field}]"
PNP_IE = "@q.xdut.xq.x{name}.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ie]"

# limits
PM_LIMIT_DEG = 60.0
SETTLE_TOLERANCE = 0.01
SETTLE_LIMIT_US = 20.0
RAMP_US = 1.0
FINITE_GAIN_LIMIT_PCT = 0.1
HAND_TOLERANCE = 0.03
# a static solution with the start-up on, or without the PNPs conducting, is not the working point
KICK_MAX_V = 0.2
R1_DROP_V = (0.03, 0.09)

# Every operating point starts from VBE spread evenly over the ladders, as the trim hand design's
# probe does. From zero, from guesses on a and b alone or along a sweep of the supply, the solver
# was seen to settle where the ladders' units hold volts and the kit's voltage term makes them
# negative resistors.
START_VBE_V = 0.67
START_E8_V = 0.61
START_NODES = {"vg": 0.5, "vc": 0.27, "vn": 0.58, "kick": 0.0, "sx": 1.6}
TIGHT = "reltol=1e-7 abstol=1e-15 vntol=1e-9"

SETTLE_LINE = re.compile(r"^\s*settle_us\s*=\s*(\S+)\s*$", re.M)
OFFSET_LINE = re.compile(r"^\s*offset_mv\s*=\s*(\S+)\s*$", re.M)


class ReferenceError(RuntimeError):
    pass


# measurement

def settle_time(times, values, target, ramp_end=RAMP_US * 1e-6, tolerance=SETTLE_TOLERANCE):
    """Time in us from ramp_end until values stay within tolerance of target, with the entry
    point interpolated; None when the last sample lies outside."""
    if len(times) != len(values) or len(times) < 2:
        raise ReferenceError("a settling waveform needs two or more samples, one value each")
    if not target > 0:
        raise ReferenceError(f"the target current must be positive, got {target}")
    errors = [abs(value / target - 1) for value in values]
    if errors[-1] > tolerance:
        return None
    index = len(errors) - 1
    while index > 0 and errors[index - 1] <= tolerance:
        index -= 1
    if index == 0:
        entry = times[0]
    else:
        before, after = errors[index - 1], errors[index]
        entry = times[index - 1] + (times[index] - times[index - 1]) * (before - tolerance) / (before - after)
    return max(0.0, entry - ramp_end) * 1e6


def read_settle(text):
    """The offsets and settle times that the start-up deck printed, one pair for each sign, in
    the order printed."""
    offsets = [_number(raw, "offset_mv") for raw in OFFSET_LINE.findall(text)]
    times = [_number(raw, "settle_us") for raw in SETTLE_LINE.findall(text)]
    if len(offsets) != 2 or len(times) != 2:
        raise ReferenceError(f"the start-up deck printed {len(offsets)} offsets and {len(times)} settle times, "
                             "not one of each for both signs")
    if not (offsets[0] > 0 > offsets[1] or offsets[0] < 0 < offsets[1]):
        raise ReferenceError(f"the start-up runs were made at offsets {offsets[0]:g} and {offsets[1]:g} mV, "
                             "not one of each sign")
    if min(times) < 0:
        raise ReferenceError(f"a settle time is negative: {times}")
    return list(zip(offsets, times))


def _number(raw, name):
    try:
        value = float(raw)
    except ValueError:
        raise ReferenceError(f"{name} is not a number: {raw!r}") from None
    if not math.isfinite(value):
        raise ReferenceError(f"{name} is not finite: {raw!r}")
    return value


def worst_settle(times):
    """The longer of the settle times; a run that never settled has None and fails."""
    if not times:
        raise ReferenceError("no settle time to judge")
    if any(time is None for time in times):
        raise ReferenceError("a start-up run never came within "
                             f"{100 * SETTLE_TOLERANCE:g} % of its static current")
    return max(times)


def settle_faults(worst, limit=SETTLE_LIMIT_US):
    return [f"start-up settles in {worst:.2f} us, above {limit:g} us"] if worst > limit else []


def loop_faults(rows, limit=PM_LIMIT_DEG):
    """Each corner and code whose loop crosses unity gain with less than limit degrees of margin."""
    faults = []
    for (corner, code), row in rows.items():
        if row.get("pm_deg") is None:
            faults.append(f"{corner} code {code}: the loop gain never crosses 0 dB")
        elif row["pm_deg"] < limit:
            faults.append(f"{corner} code {code}: phase margin {row['pm_deg']:.1f} degrees, below {limit:g}")
    return faults


def hand_current(design, code, vbe_v, temperature_c, unit_ohm, ratio):
    """iout from the core's equation, VT ln 8 / R1 + VBE / R2 on each branch, with code c putting
    base + c units of each ladder in series."""
    units = design["trim.base_units"] + code
    r1, r2 = units * unit_ohm["r1"], units * unit_ohm["r2"]
    thermal = 8.617333e-5 * (temperature_c + 273.15)
    return ratio * (thermal * math.log(8) / r1 + vbe_v / r2)


def hand_faults(measured, hand, tolerance=HAND_TOLERANCE):
    """Each code whose simulated current lies further than tolerance from the hand value."""
    return [f"code {code}: {1e6 * measured[code]:.2f} uA simulated against {1e6 * hand[code]:.2f} uA by hand"
            for code in sorted(hand) if abs(measured[code] / hand[code] - 1) > tolerance]


def offset_sigma_mv(design, gm_ratio):
    """Input offset of the amplifier at one sigma: the nfet pair's threshold mismatch, and the
    pfet load's referred through its gm over the pair's."""
    size = design.values["ref80u"]
    pair = 2 * design["mismatch.a_vt_mv_um"] ** 2 / (size["pair_w_um"] * size["pair_l_um"])
    load = 2 * (gm_ratio * design["mismatch.a_vt_pfet_mv_um"]) ** 2 / (size["load_w_um"] * size["load_l_um"])
    return {"pair_mv": math.sqrt(pair), "load_mv": math.sqrt(load), "total_mv": math.sqrt(pair + load)}


# netlists

def levels(code, segments, high="{vdd}"):
    """The trim inputs for a code, active high."""
    return [high if code >> bit & 1 else "0" for bit in range(segments)]


def start_vbe(header):
    """VBE and the Q8 emitters' voltage to start from at the header's temperature, as the probe
    guesses them."""
    kelvin = reference_probe.temperature(header) + 273.15
    vbe = reference_probe.ROUGH_VBE_V + reference_probe.ROUGH_VBE_SLOPE_V_K * (kelvin - 300.15)
    return vbe, vbe - reference_probe.ROUGH_DVBE_V * kelvin / 300.15


def start_points(design, code, vbe=START_VBE_V, emitter=START_E8_V):
    """Starting voltages of the working point: VBE on a and b, the Q8 emitters below it, the
    ladders' nodes spread evenly between their ends as the trim code puts units in, and the
    amplifier, bias and start-up nodes where they sit at tt_27."""
    ladder = reference_probe.Ladder.from_design(design)
    found = {f"xdut.{net}": value for net, value in START_NODES.items()}
    found.update({"xdut.a": vbe, "xdut.b": vbe, "xdut.ina": vbe, "xdut.inb": vbe, "xdut.e8": emitter})
    found.update(reference_probe.ladder_nodeset("xdut.xr1", ladder, code, vbe, emitter))
    found.update(reference_probe.ladder_nodeset("xdut.xr2a", ladder, code, vbe, 0.0))
    found.update(reference_probe.ladder_nodeset("xdut.xr2b", ladder, code, vbe, 0.0))
    return found


def nodeset_lines(points):
    return [f".nodeset v({node})={value:.4f}" for node, value in points.items()]


def loop_copy(cell, name):
    """The description with every channel terminal on vg moved to vgo, so that a bench can break
    the loop between the amplifier's output and the gates it drives."""
    devices = [replace(device, d="vgo" if device.d == "vg" else device.d, s="vgo" if device.s == "vg" else device.s)
               for device in cell.devices]
    if not any("vgo" in (device.d, device.s) for device in devices):
        raise ReferenceError(f"{cell.name} has no channel on vg to break")
    return Cell(name, list(cell.ports), devices, instances=list(cell.instances), passives=list(cell.passives))


def copy_netlist(design, name):
    done, _ = build.describe([ref80u.NAME], design)
    library = {cell_name: cell for cell_name, (cell, _) in done.items()}
    return loop_copy(library[ref80u.NAME], name).spice(library)


def netlist_paths(spice=SPICE):
    paths = {name: Path(spice) / f"{name}.spice" for name in (ref80u.NAME, "cc_mirror")}
    missing = [str(path) for path in paths.values() if not path.is_file()]
    if missing:
        raise ReferenceError(f"no schematic netlist at {', '.join(missing)}; run make views first")
    return paths


def bench_lines(header, design, code, includes, dut="ref80u", offset_ua=None):
    """The cell at a code, iout into cc_mirror's diode and ibias into its vb2 branch. An offset
    is a current through the unit in front of the b input: a voltage source across that kit
    resistor, which holds its voltage term at zero, was seen to leave the operating point
    unconverged at ss_m40."""
    segments = design["trim.segments"]
    trims = [f"Vt{bit} t{bit} 0 {level}" for bit, level in enumerate(levels(code, segments))]
    pins = " ".join(f"t{bit}" for bit in range(segments))
    offset = [] if offset_ua is None else [f"Ioff xdut.b xdut.inb dc {offset_ua:.6g}u"]
    return ([f"* ref80u at code {code}", header.rstrip("\n"),
             f".include {ROOT / 'build' / 'spice' / 'design_params.spice'}"]
            + [f".include {Path(path).resolve()}" for path in includes]
            + ["Vdd vdda 0 {vdd}", *trims, "Vio iout vb1 0", "Vib ibias vb2 0", *offset,
               f"Xdut {pins} iout ibias vdda 0 {dut}", "Xm vb1 vb2 0 cc_mirror"])


# static solution

def pnp_names():
    cell = pnp_group.describe()
    found = {}
    for passive in cell.passives:
        emitter = dict(passive.pins)["emitter"]
        found.setdefault(emitter, []).append(passive.name.lower())
    return found


def static_measures():
    emitters = pnp_names()
    measures = {
        "iout_ua": "1e6 * i(vio)",
        "ibias_ua": "1e6 * i(vib)",
        "core_a_ua": "1e6 * " + PFET_ID.format(name="mca", field="id"),
        "core_b_ua": "1e6 * " + PFET_ID.format(name="mcb", field="id"),
        "q1_ua": " + ".join(f"1e6 * {PNP_IE.format(name=name)}" for name in emitters["e1"]),
        "q8_ua": " + ".join(f"1e6 * {PNP_IE.format(name=name)}" for name in emitters["e8"]),
        "vbe_v": "v(xdut.a)",
        "r1_drop_v": "v(xdut.b) - v(xdut.e8)",
        "input_uv": "1e6 * (v(xdut.inb) - v(xdut.ina))",
        "offset_mv": "1e3 * (v(xdut.inb) - v(xdut.b))",
        "kick_v": "v(xdut.kick)",
        "inject_na": "1e9 * " + NFET_ID.format(name="mni", field="id"),
        "supply_ua": "-1e6 * i(vdd)",
        "start_ua": "1e6 * (" + " + ".join(f"abs({PFET_ID.format(name=name, field='id')})"
                                          for name in ("mb0", "mkp", "mls1", "mls2")) + ")",
        "pair_gm_us": "1e6 * " + NFET_ID.format(name="mi1", field="gm"),
        "load_gm_us": "1e6 * " + PFET_ID.format(name="ml1", field="gm"),
    }
    return measures


def static_deck(header, design, code, offset_ua=None, paths=None, extra=None):
    """The operating point at a code; extra maps more names to the expressions they print."""
    paths = paths or netlist_paths()
    lines = bench_lines(header, design, code, [paths[ref80u.NAME], paths["cc_mirror"]], offset_ua=offset_ua)
    measures = dict(static_measures(), **(extra or {}))
    points = start_points(design, code, *start_vbe(header))
    lines += [f".option {TIGHT}", *nodeset_lines(points), ".control", "set num_threads=1", "op"]
    for name, expression in measures.items():
        lines += [f"let {name} = {expression}", f"print {name}"]
    return "\n".join(lines + [".endc", ".end"]) + "\n", list(measures)


def run(folder, deck, names, timeout=RUN_TIMEOUT, harmless=None):
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    try:
        stdout = ngspice.batch(folder, deck, timeout, harmless)
    except ngspice.NgspiceError as error:
        raise ReferenceError(str(error)) from None
    try:
        return read_printed(stdout, names), stdout
    except FigureError as error:
        raise ReferenceError(f"{folder}: {error}") from None


def working_point(folder, values):
    """A static solution must have the start-up off and the PNPs at their working current."""
    problems = []
    if values["kick_v"] > KICK_MAX_V:
        problems.append(f"the start-up is on (kick at {values['kick_v']:.3f} V)")
    if not R1_DROP_V[0] < values["r1_drop_v"] < R1_DROP_V[1]:
        problems.append(f"R1 drops {1e3 * values['r1_drop_v']:.1f} mV")
    if not values["q1_ua"] > 0 < values["q8_ua"]:
        problems.append("a PNP carries no current")
    if problems:
        raise ReferenceError(f"{folder}: not the working point: " + "; ".join(problems))
    return values


def run_all(jobs, workers):
    """jobs maps a folder name under RUNS to (deck, names); each runs in its own folder."""
    def one(item):
        name, (deck, names) = item
        return name, run(RUNS / name, deck, names)[0]

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return dict(pool.map(one, jobs.items()))


def mirror_ratio():
    try:
        ratio = float(json.loads(MIRROR_RUN.read_text())["mean_ratio"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ReferenceError(f"{MIRROR_RUN}: no mirror ratio ({error})") from None
    return ratio


def static_table(headers, design, workers, codes=None):
    codes = codes if codes is not None else range(1 << design["trim.segments"])
    jobs = {f"static_{corner}_{code:02d}": static_deck(header, design, code) for corner, header in headers.items()
            for code in codes}
    values = run_all(jobs, workers)
    return {(corner, code): working_point(RUNS / f"static_{corner}_{code:02d}", values[f"static_{corner}_{code:02d}"])
            for corner in headers for code in codes}


# loop gain

def loop_deck(header, design, code, paths=None):
    """Middlebrook's double injection at vg: a voltage source between the amplifier's output vgo
    and the gates on vg, then a current source into vg; the loop gain is
    (Tv Ti - 1) / (Tv + Ti + 2)."""
    paths = paths or netlist_paths()
    copy_path = RUNS / "netlists" / "ref80u_loop.spice"
    if not copy_path.is_file():
        raise ReferenceError(f"no loop copy at {copy_path}")
    lines = bench_lines(header, design, code, [paths[ref80u.NAME], copy_path, paths["cc_mirror"]], dut="ref80u_loop")
    lines += ["Vx xdut.vg xdut.vgo dc 0 ac 1", "Ix 0 xdut.vg dc 0 ac 0",
              f".option {TIGHT}",
              *nodeset_lines(dict(start_points(design, code, *start_vbe(header)), **{"xdut.vgo": START_NODES["vg"]})),
              ".control", "set num_threads=1", "op",
              "let residual_uv = 1e6 * (v(xdut.inb) - v(xdut.ina))", "print residual_uv",
              "ac dec 40 1 100meg", "let tv = -v(xdut.vgo) / v(xdut.vg)",
              "alter vx ac = 0", "alter ix ac = 1", "ac dec 40 1 100meg",
              "let driven = -i(vx)", "let ti = -driven / (driven + 1)",
              "let loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)",
              "let gain_db = db(loop)", "let phase_deg = 180 / pi * cph(loop)",
              "wrdata loop.txt gain_db phase_deg",
              ".endc", ".end"]
    return "\n".join(lines) + "\n", ["residual_uv"]


def read_loop(path):
    """Frequency, gain in dB and unwrapped phase in degrees from the loop deck's wrdata file."""
    rows = []
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ReferenceError(f"no loop gain data: {error}") from None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if len(words) != 4:
            raise ReferenceError(f"{path}: unparsed line {line!r}")
        try:
            frequency, gain, _, phase = (float(word) for word in words)
        except ValueError:
            raise ReferenceError(f"{path}: unparsed line {line!r}") from None
        rows.append((frequency, gain, phase))
    if len(rows) < 2:
        raise ReferenceError(f"{path}: no loop gain data")
    return rows


def crossing(rows):
    """DC gain, unity-gain frequency and phase margin of a loop gain that falls through 0 dB
    once; margins are taken against -180 degrees from the phase at the lowest frequency."""
    dc_db = rows[0][1]
    if dc_db <= 0:
        return {"dc_db": dc_db, "ugf_hz": None, "pm_deg": None}
    for (f0, g0, p0), (f1, g1, p1) in zip(rows, rows[1:]):
        if g0 > 0 >= g1:
            share = g0 / (g0 - g1)
            ugf = math.exp(math.log(f0) + share * (math.log(f1) - math.log(f0)))
            phase = p0 + share * (p1 - p0) - rows[0][2]
            return {"dc_db": dc_db, "ugf_hz": ugf, "pm_deg": 180 + phase}
    return {"dc_db": dc_db, "ugf_hz": None, "pm_deg": None}


def write_copy(design):
    """The loop copy's netlist, which the loop and trip benches include."""
    folder = RUNS / "netlists"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "ref80u_loop.spice"
    path.write_text(copy_netlist(design, "ref80u_loop"))
    return path


def loop_table(headers, design, workers):
    write_copy(design)

    def one(job):
        corner, code = job
        name = RUNS / f"loop_{corner}_{code:02d}"
        values, _ = run(name, *loop_deck(headers[corner], design, code))
        return job, dict(crossing(read_loop(name / "loop.txt")), residual_uv=values["residual_uv"])

    jobs = [(corner, code) for corner in headers for code in LOOP_CODES]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return dict(pool.map(one, jobs))


# start-up trip

def trip_deck(header, design, code, paths=None):
    """The amplifier's output cut from vg, and vg swept down from vdda: the drop across R1, Q8's
    emitter current times R1, where kick falls through half the supply."""
    paths = paths or netlist_paths()
    copy_path = RUNS / "netlists" / "ref80u_loop.spice"
    lines = bench_lines(header, design, code, [paths[ref80u.NAME], copy_path, paths["cc_mirror"]], dut="ref80u_loop")
    lines += ["Vgate xdut.vg 0 dc 1", ".option reltol=1e-6 abstol=1e-15 vntol=1e-9",
              ".control", "set num_threads=1",
              "dc vgate 1.2 0.2 -0.001",
              "let r1_drop = v(xdut.b) - v(xdut.e8)", "let half = v(vdda) / 2",
              "meas dc trip_v find r1_drop when v(xdut.kick)=0.9 fall=1",
              "meas dc trip_gate_v find v(xdut.vg) when v(xdut.kick)=0.9 fall=1",
              ".endc", ".end"]
    return "\n".join(lines) + "\n", ["trip_v", "trip_gate_v"]


def trip_table(headers, design, static, workers):
    write_copy(design)
    jobs = {f"trip_{corner}": trip_deck(header, design, REFERENCE_CODE) for corner, header in headers.items()}
    values = run_all(jobs, workers)
    rows = {}
    for corner in headers:
        found = values[f"trip_{corner}"]
        working = static[corner, REFERENCE_CODE]["r1_drop_v"]
        rows[corner] = {"trip_mv": 1e3 * found["trip_v"], "working_mv": 1e3 * working,
                        "fraction": found["trip_v"] / working, "gate_v": found["trip_gate_v"]}
    return rows


# start-up from the supply ramp

def startup_deck(header, design, code=REFERENCE_CODE, paths=None, deck=STARTUP_DECK):
    """benches/startup.sp as signoff runs it, behind this corner's model lines and the schematic
    netlists, at the given code."""
    paths = paths or netlist_paths()
    try:
        body = Path(deck).read_text().split("\n", 1)[1]
    except (OSError, IndexError) as error:
        raise ReferenceError(f"no start-up deck at {deck} ({error})") from None
    found = re.findall(r"^\.param code\s*=\s*(\d+)\s*$", body, re.M)
    if len(found) != 1:
        raise ReferenceError(f"{deck} has no single '.param code = N' line")
    body = re.sub(r"^\.param code\s*=\s*\d+\s*$", f".param code = {code}", body, flags=re.M)
    lines = [f"* start-up at code {code}", header.rstrip("\n"),
             f".include {ROOT / 'build' / 'spice' / 'design_params.spice'}",
             f".include {paths[ref80u.NAME].resolve()}", f".include {paths['cc_mirror'].resolve()}"]
    return "\n".join(lines) + "\n" + body


def read_waveform(path):
    times, values = [], []
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ReferenceError(f"no start-up waveform: {error}") from None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        try:
            time, value = float(words[0]), float(words[1])
        except (ValueError, IndexError):
            raise ReferenceError(f"{path}: unparsed line {line!r}") from None
        times.append(time)
        values.append(value)
    return times, values


def startup_run(folder, header, design, code=REFERENCE_CODE):
    """Both offset runs of the deck. A deck that stops on a run that never settles, or on a slow
    ramp that reaches no working point, gives one run without a time and with the deck's reason."""
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    try:
        stdout = ngspice.batch(folder, startup_deck(header, design, code), RUN_TIMEOUT)
    except ngspice.NgspiceError as error:
        output = (folder / "run.out").read_text() if (folder / "run.out").is_file() else ""
        reasons = [line.strip() for line in output.splitlines() if line.startswith("startup:")]
        return [{"settle_us": None, "waveform_us": None, "error": reasons[0] if reasons else str(error)}]
    printed = read_settle(stdout)
    targets = [_number(raw, "target_ua") for raw in re.findall(r"^\s*target_ua\s*=\s*(\S+)\s*$", stdout, re.M)]
    if len(targets) != 2:
        raise ReferenceError(f"{folder}: the start-up deck printed {len(targets)} targets, not two")
    runs = []
    for (offset, printed_us), target, sign in zip(printed, targets, ("1", "-1")):
        measured = settle_time(*read_waveform(folder / f"startup_{sign}"), 1e-6 * target)
        runs.append({"offset_mv": offset, "target_ua": target, "settle_us": printed_us, "waveform_us": measured})
    return runs


def startup_table(headers, design, workers, codes=(REFERENCE_CODE,)):
    def one(job):
        corner, code = job
        return job, startup_run(RUNS / f"startup_{corner}_{code:02d}", headers[corner], design, code)

    jobs = [(corner, code) for corner in headers for code in codes]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return dict(pool.map(one, jobs))


# the record

def unit_resistance():
    try:
        record = json.loads(PROBE.read_text())
        return {"r1": float(record["r1_unit_ohm"]), "r2": float(record["r2_unit_ohm"])}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ReferenceError(f"{PROBE}: no unit resistances ({error})") from None


def sensitivity(headers, design, static, workers, step_ua=1.0):
    """Change of iout, in % per mV of offset at the b input, at code 8; the offset is step_ua
    through the unit in front of it."""
    jobs = {f"offset_{corner}": static_deck(header, design, REFERENCE_CODE, step_ua)
            for corner, header in headers.items()}
    values = run_all(jobs, workers)
    found = {}
    for corner in headers:
        shifted = values[f"offset_{corner}"]
        change = shifted["iout_ua"] / static[corner, REFERENCE_CODE]["iout_ua"] - 1
        found[corner] = 100 * change / shifted["offset_mv"]
    return found


def headers_for(config=SHORT_FORM):
    """The model set-up of each corner that config names, from signoff's decks."""
    name, names = config
    return {corner: corners.corner_header(corner, ROOT / name) for corner in names}


def study(design, workers, config=SHORT_FORM):
    name, names = config
    headers = headers_for(config)
    mirror = mirror_ratio()
    target = design["dac.reference_current_ua"] / mirror
    static = static_table(headers, design, workers)
    loop = loop_table(headers, design, workers)
    trip = trip_table(headers, design, static, workers)
    startup = startup_table(headers, design, workers)
    per_mv = sensitivity(headers, design, static, workers)

    # code 8 against the code nearest the target
    codes = range(1 << design["trim.segments"])
    trimmed = {}
    for corner in names:
        best = min(codes, key=lambda code: abs(static[corner, code]["iout_ua"] / target - 1))
        trimmed[corner] = {"code": best, "iout_ua": static[corner, best]["iout_ua"],
                           "error_pct": 100 * (static[corner, best]["iout_ua"] / target - 1),
                           "code8_error_pct": 100 * (static[corner, REFERENCE_CODE]["iout_ua"] / target - 1)}

    # hand check at tt_27, at the trimmed code and both ends of the ladder
    record = {}
    if "tt_27" in names:
        ratio = design["ref80u.output_units"]
        unit = unit_resistance()
        hand_codes = sorted({0, trimmed["tt_27"]["code"], 15})
        hand = {code: hand_current(design, code, static["tt_27", code]["vbe_v"], 27.0, unit, ratio)
                for code in hand_codes}
        measured = {code: 1e-6 * static["tt_27", code]["iout_ua"] for code in hand_codes}
        record["hand"] = {str(code): {"hand_ua": 1e6 * hand[code], "simulated_ua": 1e6 * measured[code]}
                          for code in hand_codes}
        record["hand_faults"] = hand_faults(measured, hand)

        tt = static["tt_27", REFERENCE_CODE]
        offset = offset_sigma_mv(design, tt["load_gm_us"] / tt["pair_gm_us"])
        record["offset"] = dict(offset, gm_ratio=tt["load_gm_us"] / tt["pair_gm_us"],
                                three_sigma_mv=3 * offset["total_mv"],
                                current_pct=3 * offset["total_mv"] * abs(per_mv["tt_27"]))

    worst_gain = max(abs(row["input_uv"]) * 1e-3 * abs(per_mv[corner]) for (corner, _), row in static.items())
    record.update({
        "written_by": "python3 -m veegrid.analysis.reference (make reference); do not edit",
        "config": name,
        "target_ua": target,
        "mirror_ratio": mirror,
        "static": {f"{corner} {code}": row for (corner, code), row in static.items()},
        "trimmed": trimmed,
        "loop": {f"{corner} {code}": row for (corner, code), row in loop.items()},
        "per_mv_pct": per_mv,
        "finite_gain_pct": worst_gain,
        "trip": trip,
        "startup": {f"{corner} {code}": runs for (corner, code), runs in startup.items()},
    })
    return record


def faults(record):
    found = list(record.get("hand_faults", []))
    found += loop_faults({(key.split()[0], int(key.split()[1])): row for key, row in record["loop"].items()})
    if record["finite_gain_pct"] > FINITE_GAIN_LIMIT_PCT:
        found.append(f"the amplifier's finite gain moves iout by {record['finite_gain_pct']:.3f} %")
    for key, runs in record["startup"].items():
        try:
            worst = worst_settle([run["waveform_us"] for run in runs])
        except ReferenceError as error:
            found.append(f"{key}: {error}")
            continue
        found += [f"{key}: {fault}" for fault in settle_faults(worst)]
        for run in runs:
            if run["waveform_us"] is not None and abs(run["waveform_us"] - run["settle_us"]) > 0.1:
                found.append(f"{key}: the deck measured {run['settle_us']:.2f} us and its waveform "
                             f"{run['waveform_us']:.2f} us at {run['offset_mv']:+.2f} mV")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m veegrid.analysis.reference")
    parser.add_argument("--design", default=str(design_file.DEFAULT_PATH))
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--out", default=str(RECORD))
    args = parser.parse_args(argv)
    out = Path(args.out)
    try:
        record = study(design_file.load(args.design), args.workers)
    except (ReferenceError, corners.CornerError, design_file.DesignError, build.BuildError) as error:
        print(f"veegrid.analysis.reference: {error}", file=sys.stderr)
        return 1
    out.write_text(json.dumps(record, indent=1) + "\n")
    found = faults(record)
    for fault in found:
        print(f"veegrid.analysis.reference: {fault}", file=sys.stderr)
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
