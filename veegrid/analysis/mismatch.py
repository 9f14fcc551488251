"""Mismatch runs on the PDK's tt_mm models: device-pair fits of A_VT and A_beta, and unit_cell spread."""

import math
import os
import re
import statistics
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import ngspice

MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
RUN_TIMEOUT = 300
FIRST_SEED = 1001
GATE_LOW = 0.8
GATE_HIGH = 1.0
DRAIN = 1.2
# A pfet pair is mirrored about the supply. Its threshold lies near 1 V, so its two gate drives
# stand above the nfet's to keep both points in strong inversion.
SUPPLY = 1.8
DRIVES = {NFET: (GATE_LOW, GATE_HIGH), PFET: (1.3, 1.5)}


class MismatchError(RuntimeError):
    pass


def models():
    root = os.environ.get("PDK_ROOT")
    path = Path(root or "") / MODELS
    if not root or not path.is_file():
        raise MismatchError(f"PDK model library not found at {path}")
    return path


def run_deck(folder, deck, seed, names):
    """One ngspice run in its own folder; returns the printed values.

    The seed goes in as .option seed, because set rndseed in .spiceinit was seen to give a new
    draw on every run.
    """
    title, _, body = deck.partition("\n")
    try:
        stdout = ngspice.batch(folder, f"{title}\n.option seed={int(seed)}\n{body}", RUN_TIMEOUT)
    except ngspice.NgspiceError as error:
        raise MismatchError(str(error)) from None
    return parse_vectors(stdout, names, folder)


def parse_vectors(text, names, where="output"):
    """Values printed by 'print name' in batch mode, one or two points each."""
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)} = (\S+)$", text, re.M)
        if len(found) != 1:
            raise MismatchError(f"{where}: {name} printed {len(found)} times")
        try:
            value = float(found[0])
        except ValueError:
            raise MismatchError(f"{where}: {name} is not a number: {found[0]!r}") from None
        if not math.isfinite(value):
            raise MismatchError(f"{where}: {name} is not finite")
        values[name] = value
    return values


def two_point(gate_low, current_low, gate_high, current_high):
    """Threshold and beta from two saturation points, sqrt(I) = sqrt(beta / 2) (Vgs - VT)."""
    if current_low <= 0 or current_high <= current_low or gate_high <= gate_low:
        raise MismatchError(f"two-point extraction needs rising current, got {current_low} and {current_high}")
    root_low, root_high = math.sqrt(current_low), math.sqrt(current_high)
    slope = (root_high - root_low) / (gate_high - gate_low)
    threshold = gate_low - root_low / slope
    beta = 2 * slope ** 2
    return threshold, beta


def pair_deck(sides, corner="tt_mm", model=NFET):
    """Pairs of each side at the model's two gate drives and DRAIN of drain drive; a pfet pair has
    its sources and bodies at SUPPLY and its drives below it."""
    if model not in DRIVES:
        raise MismatchError(f"no pair deck for {model}")
    low, high = DRIVES[model]
    rail = SUPPLY if model == PFET else 0.0
    sign = -1 if model == PFET else 1
    kind = "pfet_01v8" if model == PFET else "nfet_01v8"
    lines = [f"* {kind} pairs for the mismatch fit", f".lib {models()} {corner}", ".temp 27",
             f"Vg g 0 {rail + sign * low:g}", f"Vd d 0 {rail + sign * DRAIN:g}"]
    prints = []
    for index, side in enumerate(sides):
        for half in "ab":
            name = f"{index}{half}"
            lines.append(f"Vs{name} s{name} 0 {rail:g}")
            lines.append(f"X{name} d g s{name} {'s' + name if model == PFET else 0} {model} w={side:g} l={side:g}")
            prints.append(f"i(vs{name})")
    names = []
    lines += [".control", "set num_threads=1"]
    for level, gate in (("low", low), ("high", high)):
        lines += [f"alter vg dc = {rail + sign * gate:g}", "op"]
        for probe in prints:
            name = f"{level}_{probe[4:-1]}"
            # the source current leaves an nfet's source and enters a pfet's
            lines += [f"let {name} = {sign} * {probe}", f"print {name}"]
            names.append(name)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names


def run_samples(deck, names, samples, folder, workers):
    """The deck once per fixed seed, each in its own folder; returns the seeds and their values."""
    seeds = [FIRST_SEED + index for index in range(samples)]

    def one(seed):
        return run_deck(Path(folder) / f"seed{seed}", deck, seed, names)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return seeds, list(pool.map(one, seeds))


@dataclass
class Fit:
    value: float
    error: float
    sigmas: list   # per area: (area, sigma, sigma error)


def fit_through_origin(points):
    """y = A x by weighted least squares; points are (x, y, y error).

    The error is scaled up by the square root of the reduced chi-square where the points scatter
    more than their own errors allow, so a poor straight line shows as a wide error.
    """
    if len(points) < 2:
        raise MismatchError("a fit needs at least two areas")
    if any(err <= 0 for _, _, err in points):
        raise MismatchError("every point needs a positive error")
    weights = [1 / err ** 2 for _, _, err in points]
    sxx = sum(w * x * x for w, (x, _, _) in zip(weights, points))
    sxy = sum(w * x * y for w, (x, y, _) in zip(weights, points))
    slope = sxy / sxx
    chi2 = sum(w * (y - slope * x) ** 2 for w, (x, y, _) in zip(weights, points)) / (len(points) - 1)
    return slope, math.sqrt(max(1.0, chi2) / sxx)


def pair_fit(sides, samples, folder, workers, model=NFET):
    """A_VT in mV um and A_beta in % um for one device, from pair differences divided by sqrt(2)."""
    deck, names = pair_deck(sides, model=model)
    low, high = DRIVES[model]
    seeds, results = run_samples(deck, names, samples, folder, workers)

    vt_points, beta_points, k_primes = [], [], []
    for index, side in enumerate(sides):
        dvt, dbeta = [], []
        for values in results:
            pair = []
            for half in "ab":
                key = f"{index}{half}"
                # the source current flows out of the source, so it is positive in its 0 V probe
                pair.append(two_point(low, values[f"low_{key}"], high, values[f"high_{key}"]))
            (vt_a, beta_a), (vt_b, beta_b) = pair
            dvt.append(vt_a - vt_b)
            dbeta.append((beta_a - beta_b) / ((beta_a + beta_b) / 2))
            k_primes.append((beta_a + beta_b) / 2)
        area = side * side
        for data, points, scale in ((dvt, vt_points, 1e3), (dbeta, beta_points, 1e2)):
            sigma = statistics.stdev(data) / math.sqrt(2) * scale
            error = sigma / math.sqrt(2 * (len(data) - 1))
            points.append((1 / math.sqrt(area), sigma, error))
    a_vt, a_vt_error = fit_through_origin(vt_points)
    a_beta, a_beta_error = fit_through_origin(beta_points)
    k_prime = statistics.mean(k_primes) * 1e6
    return {
        "a_vt": Fit(a_vt, a_vt_error, [(1 / x ** 2, y, e) for x, y, e in vt_points]),
        "a_beta": Fit(a_beta, a_beta_error, [(1 / x ** 2, y, e) for x, y, e in beta_points]),
        "k_prime_ua_v2": k_prime,
        "seeds": (seeds[0], seeds[-1]),
    }


def nominal_unit(width, length, current_ua, folder):
    """Gate voltage of M1 at the LSB current and its two-point threshold, on the typical models."""
    deck = "\n".join([
        "* nominal M1 operating point",
        f".lib {models()} tt",
        ".temp 27",
        f"Ibias vdd vb1 {current_ua}u",
        "Vdd vdd 0 1.8",
        f"Xmirror vb1 vb1 0 0 {NFET} w={width:g} l={length:g}",
        f"Vg g 0 {GATE_LOW}",
        f"Vd d 0 {DRAIN}",
        "Vs s 0 0",
        f"Xprobe d g s 0 {NFET} w={width:g} l={length:g}",
        ".control", "set num_threads=1",
        "op", "let gate = v(vb1)", "print gate", "let low = i(vs)", "print low",
        f"alter vg dc = {GATE_HIGH}", "op", "let high = i(vs)", "print high",
        ".endc", ".end", ""])
    values = run_deck(folder, deck, FIRST_SEED, ["gate", "low", "high"])
    threshold, _ = two_point(GATE_LOW, values["low"], GATE_HIGH, values["high"])
    return values["gate"], threshold


def unit_bench(output_v):
    """unit_cell steered to outp, which is held at output_v; its gates come from vb1 and vb2."""
    return ["Vinp inp 0 1.8", "Vinn inn 0 0", f"Vout outp 0 {output_v}", "Voutn outn 0 1.8",
            "Xdut outp outn inp inn vb1 vb2 0 unit_cell"]


def unit_spread(netlist, gate_v, cascode_v, output_v, samples, folder, workers):
    """sigma(I)/I of the extracted unit_cell with its gate held at gate_v, over fixed seeds."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise MismatchError(f"extracted netlist {netlist} not found; run signoff extract first")
    deck = "\n".join([
        "* unit_cell current spread",
        f".lib {models()} tt_mm",
        ".temp 27",
        f".include {netlist.resolve()}",
        f"Vb1 vb1 0 {gate_v:.6f}",
        f"Vb2 vb2 0 {cascode_v}",
        *unit_bench(output_v),
        ".control", "set num_threads=1", "op", "let cell = -i(vout)", "print cell", ".endc", ".end", ""])
    seeds, results = run_samples(deck, ["cell"], samples, folder, workers)
    currents = [values["cell"] for values in results]
    if min(currents) <= 0:
        raise MismatchError("a unit_cell sample carried no current")
    mean = statistics.mean(currents)
    return {"mean_ua": mean * 1e6, "sigma_pct": 100 * statistics.stdev(currents) / mean,
            "samples": samples, "seeds": (seeds[0], seeds[-1])}


def mirror_spread(mirror_netlist, unit_netlist, reference_ua, branch_ua, output_v, samples, folder, workers):
    """Spread of the ratio of one unit_cell's current to an eighth of the reference, both extracted."""
    for path in (Path(mirror_netlist), Path(unit_netlist)):
        if not path.is_file():
            raise MismatchError(f"extracted netlist {path} not found; run signoff extract first")
    deck = "\n".join([
        "* cc_mirror to unit_cell ratio spread",
        f".lib {models()} tt_mm",
        ".temp 27",
        f".include {Path(mirror_netlist).resolve()}",
        f".include {Path(unit_netlist).resolve()}",
        "Vdd vdd 0 1.8",
        f"Iref vdd vb1 {reference_ua}u",
        f"Ibranch vdd vb2 {branch_ua}u",
        "Xmirror vb1 vb2 0 cc_mirror",
        *unit_bench(output_v),
        ".control", "set num_threads=1", "op", "let cell = -i(vout)", "print cell",
        "let cascode = v(vb2)", "print cascode", ".endc", ".end", ""])
    seeds, results = run_samples(deck, ["cell", "cascode"], samples, folder, workers)
    ratios = [values["cell"] / (reference_ua * 1e-6 / 8) for values in results]
    if min(ratios) <= 0:
        raise MismatchError("a sample carried no current")
    mean = statistics.mean(ratios)
    return {"mean_ratio": mean, "sigma_pct": 100 * statistics.stdev(ratios) / mean,
            "mean_vb2": statistics.mean(values["cascode"] for values in results),
            "samples": samples, "seeds": (seeds[0], seeds[-1])}
