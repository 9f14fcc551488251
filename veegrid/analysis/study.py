"""The sizing study: pair fit, unit sizing, unit_cell spread and the segmentation sweep; the mirror
and shield studies."""

import argparse
import json
import os
import subprocess
import sys
from pathlib import Path

from .. import build
from .. import design as design_file
from . import mismatch, sizing
from . import coupling
from ..blocks import bias_route
from .figures_plot import plot_sweep
from ..layout.devices import transistor
from ..layout.row import DEVICE_GAP
from ..layout.tcl import Layout
from ..netlist import NFET, Device

ROOT = Path(__file__).resolve().parent.parent.parent
WORK = ROOT / "build" / "sizing"
DOC = ROOT / "doc"
SIDES = [1.0, 2.0, 4.0, 8.0]
THESIS_C = 3.2
SPREAD_TOLERANCE = 0.20


def workers():
    return max(1, os.cpu_count() or 1)


def fit(design_path):
    design = design_file.load(design_path)
    samples = design["sizing.fit_samples"]
    result = mismatch.pair_fit(SIDES, samples, WORK / "fit", workers())
    a_vt, a_beta = result["a_vt"], result["a_beta"]
    k_prime = result["k_prime_ua_v2"]

    overdrive = design["overdrive.source_v"]
    sigma = sizing.unit_sigma(design["dac.bits"], design["sizing.inl_target_lsb"], design["sizing.yield"])
    area = sizing.unit_area(sigma, a_vt.value, a_beta.value, overdrive)
    ratio = sizing.aspect_ratio(design["dac.lsb_current_ua"], k_prime, overdrive)
    width, length = sizing.unit_size(area, ratio)

    record = {
        "samples": samples, "seeds": result["seeds"], "sides_um": SIDES,
        "a_vt_mv_um": a_vt.value, "a_vt_error_mv_um": a_vt.error, "a_vt_points": a_vt.sigmas,
        "a_beta_pct_um": a_beta.value, "a_beta_error_pct_um": a_beta.error, "a_beta_points": a_beta.sigmas,
        "k_prime_ua_v2": k_prime, "sigma_target_pct": 100 * sigma, "area_um2": area, "ratio": ratio,
        "overdrive_v": overdrive, "width_um": width, "length_um": length,
    }
    WORK.mkdir(parents=True, exist_ok=True)
    (WORK / "fit.json").write_text(json.dumps(record, indent=1))

    # the file is written only once every step above has succeeded
    design_file.update(design_path, {
        "mismatch.a_vt_mv_um": round(a_vt.value, 4),
        "mismatch.a_vt_error_mv_um": round(a_vt.error, 4),
        "mismatch.a_beta_pct_um": round(a_beta.value, 4),
        "mismatch.a_beta_error_pct_um": round(a_beta.error, 4),
        "mismatch.k_prime_ua_v2": round(k_prime, 2),
        "unit_cell.source_w_um": width,
        "unit_cell.source_l_um": length,
    })
    print(f"A_VT {a_vt.value:.3f} +- {a_vt.error:.3f} mV um, A_beta {a_beta.value:.4f} +- {a_beta.error:.4f} % um, "
          f"k' {k_prime:.1f} uA/V2; unit {width} x {length} um")


def pfet_fit(design_path):
    """A_VT of pfet_01v8 from the same pair fit, for the amplifier's load in ref80u."""
    design = design_file.load(design_path)
    result = mismatch.pair_fit(SIDES, design["sizing.fit_samples"], WORK / "pfet_fit", workers(), mismatch.PFET)
    a_vt = result["a_vt"]
    record = {"samples": design["sizing.fit_samples"], "seeds": result["seeds"], "sides_um": SIDES,
              "a_vt_mv_um": a_vt.value, "a_vt_error_mv_um": a_vt.error, "a_vt_points": a_vt.sigmas,
              "a_beta_pct_um": result["a_beta"].value, "k_prime_ua_v2": result["k_prime_ua_v2"]}
    WORK.mkdir(parents=True, exist_ok=True)
    (WORK / "pfet_fit.json").write_text(json.dumps(record, indent=1))
    design_file.update(design_path, {"mismatch.a_vt_pfet_mv_um": round(a_vt.value, 4),
                                     "mismatch.a_vt_pfet_error_mv_um": round(a_vt.error, 4)})
    print(f"pfet A_VT {a_vt.value:.3f} +- {a_vt.error:.3f} mV um, k' {result['k_prime_ua_v2']:.1f} uA/V2")


def unit_prediction(design):
    """Nominal gate voltage and threshold of the drawn unit, and sigma(I)/I from equation 3.5."""
    width, length = design["unit_cell.source_w_um"], design["unit_cell.source_l_um"]
    gate, threshold = mismatch.nominal_unit(width, length, design["dac.lsb_current_ua"], WORK / "nominal")
    predicted = sizing.predicted_sigma(width * length, design["mismatch.a_vt_mv_um"],
                                       design["mismatch.a_beta_pct_um"], gate - threshold)
    return width, length, gate, threshold, predicted


def spread(design_path):
    design = design_file.load(design_path)
    width, length, gate, threshold, predicted = unit_prediction(design)
    measured = mismatch.unit_spread(ROOT / "build/extracted/unit_cell.spice", gate, design["bench.cascode_bias_v"],
                                    design["dac.lowest_output_v"], design["sizing.fit_samples"],
                                    WORK / "spread", workers())
    overdrive = gate - threshold
    record = dict(measured, width_um=width, length_um=length, gate_v=gate, threshold_v=threshold,
                  overdrive_v=overdrive, predicted_pct=100 * predicted)
    (WORK / "spread.json").write_text(json.dumps(record, indent=1))
    print(f"unit_cell sigma(I)/I {measured['sigma_pct']:.3f} % over {measured['samples']} samples, "
          f"equation 3.5 gives {100 * predicted:.3f} % at {overdrive * 1000:.0f} mV overdrive")


def mirror(design_path):
    design = design_file.load(design_path)
    width, length, gate, threshold, unit = unit_prediction(design)
    measured = mismatch.mirror_spread(ROOT / "build/extracted/cc_mirror.spice", ROOT / "build/extracted/unit_cell.spice",
                                      design["dac.reference_current_ua"], design["bench.cascode_branch_ua"],
                                      design["dac.lowest_output_v"], design["sizing.fit_samples"],
                                      WORK / "mirror", workers())
    # the output unit against the mean of the eight diode units
    predicted = unit * (1 + 1 / 8) ** 0.5
    record = dict(measured, width_um=width, length_um=length, overdrive_v=gate - threshold,
                  predicted_pct=100 * predicted,
                  written_by="python3 -m veegrid.analysis.study mirror (make mirror-study); do not edit")
    record["ratio"] = record["sigma_pct"] / record["predicted_pct"]
    (DOC / "mirror_run.json").write_text(json.dumps(record, indent=1) + "\n")
    print(f"mirror ratio sigma {measured['sigma_pct']:.3f} % over {measured['samples']} samples, "
          f"Pelgrom gives {100 * predicted:.3f} %; mean ratio {measured['mean_ratio']:.4f}")


def extracted(cell, root):
    """Magic's extraction of a built cell, every coupling capacitor kept."""
    folder = root / "mag"
    spice = folder / f"{cell}.spice"
    spice.unlink(missing_ok=True)
    script = root / "tcl" / f"{cell}_extract.tcl"
    script.write_text("\n".join([f"load {cell}", "extract all", "ext2spice cthresh 0", "ext2spice",
                                 "quit -noprompt", ""]))
    result = build.run_script(script, folder)
    if result.returncode != 0 or not spice.is_file():
        raise RuntimeError(f"magic did not extract {cell} (exit {result.returncode})")
    return spice.read_text()


def shield(design_path):
    design = design_file.load(design_path)
    root = ROOT / "build" / "shield"
    netlists = {}
    for shielded in (False, True):
        cell = bias_route.coupling_cell(design, shielded)
        build.run_magic(cell.name, cell.tcl(), root)
        netlists[shielded] = extracted(cell.name, root)

    bare = coupling.coupling_ff(netlists[False], "vb", "aggressor")
    covered = coupling.coupling_ff(netlists[True], "vb", "aggressor")
    record = {
        "written_by": "python3 -m veegrid.analysis.study shield (make shield-study); do not edit",
        "length_um": bias_route.STUDY_LENGTH,
        "bias_width_um": design["bias_route.bias_width_um"],
        "gap_um": design["bias_route.gap_um"],
        "side_width_um": design["bias_route.side_width_um"],
        "aggressor_space_um": round(bias_route.aggressor_space(design), 3),
        "bare_ff": bare,
        "shielded_ff": covered,
        "ratio": covered / bare,
        "vb_to_vss_ff": coupling.coupling_ff(netlists[True], "vb", "vss"),
        "aggressor_to_vss_ff": coupling.coupling_ff(netlists[True], "aggressor", "vss"),
    }
    (DOC / "shield_run.json").write_text(json.dumps(record, indent=1) + "\n")
    print(f"aggressor to vb: {bare:.4g} fF bare, {covered:.4g} fF shielded, ratio {record['ratio']:.3g}")


def inverter_area():
    """Area of a minimum inverter as two devices from Magic's generator, guard rings included."""
    folder = WORK / "inverter"
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / "inverter.tcl"
    script.write_text("\n".join([
        "box 0 0 0 0",
        "foreach {name device width} {nside sky130_fd_pr__nfet_01v8 0.42 pside sky130_fd_pr__pfet_01v8 0.84} {",
        "  load $name", "  box 0 0 0 0",
        "  magic::gencell sky130::$device x$name w $width l 0.15 nf 1",
        "  gds write $name.gds", "}", "quit -noprompt", ""]))
    rc = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/magic/sky130A.magicrc"
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script)], cwd=folder,
                   capture_output=True, text=True, timeout=300, check=True)
    import klayout.db as db
    total = 0.0
    for name in ("nside", "pside"):
        layout = db.Layout()
        layout.read(str(folder / f"{name}.gds"))
        box = layout.top_cell().dbbox()
        if box.empty():
            raise RuntimeError(f"the generator drew nothing for {name}")
        total += box.width() * box.height()
    return total


def drawn_unit_area(design):
    """Extent of one M1 as veegrid.layout.devices draws it, with the row's device gap."""
    device = Device("M1", NFET, design["unit_cell.source_w_um"], design["unit_cell.source_l_um"],
                    "d", "g", "s", "vss")
    _, extent = transistor(Layout("unit"), 0, 0, device)
    return (extent.width + DEVICE_GAP) * (extent.height + DEVICE_GAP)


def report(design_path):
    design = design_file.load(design_path)
    fitted = json.loads((WORK / "fit.json").read_text())
    spread_record = json.loads((WORK / "spread.json").read_text())
    bits = design["dac.bits"]
    yield_fraction = design["sizing.yield"]
    constant = sizing.yield_constant(yield_fraction)
    inl_limit, dnl_limit = design["sizing.inl_limit_lsb"], design["sizing.dnl_limit_lsb"]

    thesis_rows = sizing.segmentation_sweep(bits, design["sizing.thesis_unit_area_um2"],
                                            design["sizing.thesis_decode_area_um2"], inl_limit, dnl_limit)
    thesis_tight = sizing.segmentation_sweep(bits, design["sizing.thesis_unit_area_um2"],
                                             design["sizing.thesis_decode_area_um2"],
                                             design["sizing.inl_target_lsb"], dnl_limit)

    # our array meets sigma_unit with 1024 drawn units, and area goes as 1 / sigma^2
    unit_area = drawn_unit_area(design)
    sigma_unit = fitted["sigma_target_pct"] / 100
    dnl_unit_area = (1 << bits) * unit_area * (sigma_unit * constant / dnl_limit) ** 2
    inverter = inverter_area()
    decode = design["sizing.decode_inverters_per_cell"] * inverter
    own_rows = sizing.segmentation_sweep(bits, dnl_unit_area, decode, inl_limit, dnl_limit)

    # doc/segmentation_veegrid.png is drawn from this record by veegrid.analysis.segmentation
    plot_sweep(thesis_rows, DOC / "segmentation_thesis.png", "thesis areas (A_unit 9.155 um2, A_decode 5 um2)")

    results = {
        "written_by": "python3 -m veegrid.analysis.study report (make sizing); do not edit",
        "yield": yield_fraction, "C": constant, "thesis_C": THESIS_C,
        "thesis_C_yield": sizing.yield_of_constant(THESIS_C),
        "eq_3_2_printed": (2 ** bits - 1) / 2, "eq_3_2_derived": sizing.inl_factor(bits),
        "per_sample_yield_40": sizing.per_sample_yield(yield_fraction, 40),
        "fit": fitted, "spread": spread_record,
        "spread_ratio": spread_record["sigma_pct"] / spread_record["predicted_pct"],
        "inverter_area_um2": inverter, "decode_area_um2": decode, "drawn_unit_area_um2": unit_area,
        "dnl_unit_area_um2": dnl_unit_area,
        "thesis_optimum": sizing.least_total(thesis_rows).thermometer_bits,
        "thesis_optimum_inl_target": sizing.least_total(thesis_tight).thermometer_bits,
        "own_optimum": sizing.least_total(own_rows).thermometer_bits,
        "thesis_sweep": [[r.thermometer_bits, r.analog_area, r.decode_area, r.total_area] for r in thesis_rows],
        "own_sweep": [[r.thermometer_bits, r.analog_area, r.decode_area, r.total_area] for r in own_rows],
    }
    (DOC / "sizing_run.json").write_text(json.dumps(results, indent=1) + "\n")
    print(f"segmentation optimum: thesis areas M = {results['thesis_optimum']}, "
          f"drawn unit M = {results['own_optimum']}; spread ratio {results['spread_ratio']:.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m veegrid.analysis.study")
    parser.add_argument("step", choices=["fit", "pfet-fit", "spread", "report", "mirror", "shield"])
    parser.add_argument("--design", default=str(design_file.DEFAULT_PATH))
    args = parser.parse_args(argv)
    try:
        {"fit": fit, "pfet-fit": pfet_fit, "spread": spread, "report": report, "mirror": mirror,
         "shield": shield}[args.step](args.design)
    except (design_file.DesignError, sizing.SizingError, mismatch.MismatchError, OSError, KeyError,
            subprocess.SubprocessError, RuntimeError, build.BuildError, coupling.CouplingError) as error:
        print(f"veegrid.analysis.study {args.step}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
