"""Reading and checking the sizing file."""

import math
import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

DEFAULT_PATH = Path(__file__).resolve().parent.parent / "design" / "dac10.toml"

SCHEMA = {
    "process": {"pdk": str},
    "dac": {
        "bits": int,
        "thermometer_bits": int,
        "lsb_current_ua": float,
        "reference_current_ua": float,
        "supply_v": float,
        "load_ohm": float,
        "lowest_output_v": float,
    },
    "overdrive": {
        "source_v": float,
        "cascode_v": float,
        "switch_v": float,
        "source_margin_min_mv": float,
    },
    "unit_cell": {
        "source_w_um": float,
        "source_l_um": float,
        "cascode_w_um": float,
        "cascode_l_um": float,
        "switch_w_um": float,
        "switch_l_um": float,
    },
    "bias_route": {"bias_width_um": float, "gap_um": float, "side_width_um": float},
    "bench": {"cascode_bias_v": float, "cascode_branch_ua": float},
    "sizing": {
        "yield": "fraction",
        "inl_target_lsb": float,
        "inl_limit_lsb": float,
        "dnl_limit_lsb": float,
        "fit_samples": int,
        "thesis_unit_area_um2": float,
        "thesis_decode_area_um2": float,
        "decode_inverters_per_cell": int,
    },
    "mismatch": {
        "a_vt_mv_um": float,
        "a_vt_error_mv_um": float,
        "a_beta_pct_um": float,
        "a_beta_error_pct_um": float,
        "k_prime_ua_v2": float,
        "a_vt_pfet_mv_um": float,
        "a_vt_pfet_error_mv_um": float,
    },
    "bias_decap": {
        "cap_w_um": float,
        "cap_l_um": float,
        "tiles": int,
        "decoder_run_um": float,
    },
    "trim": {
        "unit_w_um": float,
        "unit_l_um": float,
        "r2_unit_l_um": float,
        "base_units": int,
        "segments": int,
        "switch_w_um": float,
        "switch_l_um": float,
        "switch_fingers": int,
        "unit_tc_ppm_k": "signed",
        "r2_unit_tc_ppm_k": "signed",
    },
    "logic": {
        "length_um": float,
        "nfet_w_um": float,
        "pfet_w_um": float,
        "pass_w_um": float,
        "keeper_w_um": float,
    },
    "driver": {
        "output_nfet_w_um": float,
        "output_nfet_fingers": int,
        "output_pfet_w_um": float,
        "output_pfet_fingers": int,
    },
    "aoi21": {"nfet_w_um": float, "pfet_w_um": float},
    "decoder": {"line_inverters": int, "clock_line_inverters": int, "clock_root_inverters": int},
    "ref80u": {
        "unit_w_um": float, "unit_l_um": float, "unit_fingers": int, "output_units": int,
        "cascode_w_um": float, "cascode_l_um": float, "cascode_bias_w_um": float, "cascode_bias_l_um": float,
        "sink_w_um": float, "sink_l_um": float, "sink_fingers": int, "tail_w_um": float, "tail_fingers": int,
        "pair_w_um": float, "pair_l_um": float, "pair_fingers": int, "load_w_um": float, "load_l_um": float,
        "load_cascode_w_um": float,
        "weak_finger_w_um": float, "weak_l_um": float, "weak_diode_fingers": int, "weak_output_fingers": int,
        "weak_cascode_finger_w_um": float, "weak_cascode_l_um": float, "weak_bias_w_um": float,
        "weak_bias_l_um": float,
        "start_bias_w_um": float, "start_bias_l_um": float, "start_bias_stack": int,
        "start_sink_w_um": float, "start_sink_l_um": float, "start_pull_w_um": float, "start_pull_l_um": float,
        "start_pull_stack": int, "start_pair_w_um": float, "start_pair_l_um": float,
        "start_ratio": int, "start_load_w_um": float, "start_load_l_um": float, "start_kick_w_um": float,
        "start_kick_l_um": float, "inject_w_um": float, "inject_l_um": float, "inject_sink_w_um": float,
        "inject_sink_l_um": float,
        "cap_w_um": float, "cap_l_um": float, "caps": int, "offset_3sigma_mv": float, "target_ua": float,
    },
}

# one section a switch cell: its cascode M2 and its switch pair M3, M4
SWITCH_CELLS = ("switch_msb", "switch_bit0", "switch_bit1", "switch_bit2", "switch_bit3")
SWITCH_KEYS = {
    "cascode_w_um": float,
    "cascode_l_um": float,
    "cascode_fingers": int,
    "switch_w_um": float,
    "switch_l_um": float,
    "switch_fingers": int,
}
SCHEMA.update({name: dict(SWITCH_KEYS) for name in SWITCH_CELLS})

# res_xhigh_po comes in these drawn widths only, each with a model and a device generator of its own
RESISTOR_WIDTHS_UM = (0.35, 0.69, 1.41, 2.85, 5.73)
RESISTOR_MIN_L_UM = 0.5
SWITCH_MIN_FINGER_UM = 0.42
SWITCH_MIN_L_UM = 0.15
TRANSISTOR_MIN_W_UM = 0.42
MAX_SEGMENTS = 8


class DesignError(Exception):
    pass


@dataclass(frozen=True)
class Design:
    path: Path
    values: dict

    def __getitem__(self, key):
        section, name = key.split(".")
        return self.values[section][name]

    @property
    def full_scale_ua(self):
        return ((1 << self["dac.bits"]) - 1) * self["dac.lsb_current_ua"]


def _value(path, section, name, kind, raw):
    where = f"{path}: {section}.{name}"
    if kind == "fraction":
        if isinstance(raw, bool) or not isinstance(raw, (int, float)) or not 0 < raw < 1:
            raise DesignError(f"{where}: must lie strictly between 0 and 1, got {raw!r}")
        return float(raw)
    if kind is str:
        if not isinstance(raw, str) or not raw:
            raise DesignError(f"{where}: expected a name, got {raw!r}")
        return raw
    if kind == "signed":
        if isinstance(raw, bool) or not isinstance(raw, (int, float)) or not math.isfinite(raw):
            raise DesignError(f"{where}: expected a number, got {raw!r}")
        return float(raw)
    if isinstance(raw, bool) or not isinstance(raw, (int, float)):
        raise DesignError(f"{where}: expected a number, got {raw!r}")
    if kind is int and not isinstance(raw, int):
        raise DesignError(f"{where}: expected a whole number, got {raw!r}")
    if not math.isfinite(raw) or raw <= 0:
        raise DesignError(f"{where}: must be positive, got {raw!r}")
    return kind(raw)


def load(path=DEFAULT_PATH, pdk_root=None):
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"{path}: sizing file not found")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise DesignError(f"{path}: not readable as TOML ({error})") from None

    values = {}
    for section, keys in SCHEMA.items():
        table = data.get(section)
        if not isinstance(table, dict):
            raise DesignError(f"{path}: missing section [{section}]")
        values[section] = {}
        for name, kind in keys.items():
            if name not in table:
                raise DesignError(f"{path}: missing key {section}.{name}")
            values[section][name] = _value(path, section, name, kind, table[name])

    # consistency
    dac = values["dac"]
    if dac["thermometer_bits"] >= dac["bits"]:
        raise DesignError(f"{path}: dac.thermometer_bits must be below dac.bits")
    full_scale_a = ((1 << dac["bits"]) - 1) * dac["lsb_current_ua"] * 1e-6
    lowest = dac["supply_v"] - full_scale_a * dac["load_ohm"]
    if abs(lowest - dac["lowest_output_v"]) > 1e-4:
        raise DesignError(
            f"{path}: dac.lowest_output_v is {dac['lowest_output_v']} V but supply, full scale "
            f"and load give {lowest:.4f} V"
        )

    trim = values["trim"]
    if trim["unit_w_um"] not in RESISTOR_WIDTHS_UM:
        raise DesignError(f"{path}: trim.unit_w_um is {trim['unit_w_um']} um, but res_xhigh_po is drawn only "
                          f"{', '.join(f'{width:g}' for width in RESISTOR_WIDTHS_UM)} um wide")
    for key in ("unit_l_um", "r2_unit_l_um"):
        if trim[key] < RESISTOR_MIN_L_UM:
            raise DesignError(f"{path}: trim.{key} is {trim[key]} um, below the {RESISTOR_MIN_L_UM} um "
                              "that res_xhigh_po can be drawn")
    if trim["segments"] > MAX_SEGMENTS:
        raise DesignError(f"{path}: trim.segments is {trim['segments']}, more than {MAX_SEGMENTS}")
    if trim["switch_w_um"] / trim["switch_fingers"] < SWITCH_MIN_FINGER_UM:
        raise DesignError(f"{path}: trim.switch_w_um over trim.switch_fingers gives fingers below "
                          f"{SWITCH_MIN_FINGER_UM} um")
    if trim["switch_l_um"] < SWITCH_MIN_L_UM:
        raise DesignError(f"{path}: trim.switch_l_um is below the {SWITCH_MIN_L_UM} um of nfet_01v8")

    driver = values["driver"]
    for kind in ("nfet", "pfet"):
        if driver[f"output_{kind}_w_um"] / driver[f"output_{kind}_fingers"] < TRANSISTOR_MIN_W_UM:
            raise DesignError(f"{path}: driver.output_{kind}_w_um over driver.output_{kind}_fingers gives "
                              f"fingers below {TRANSISTOR_MIN_W_UM} um")
    if driver["output_nfet_fingers"] > driver["output_pfet_fingers"]:
        raise DesignError(f"{path}: driver.output_nfet_fingers is above driver.output_pfet_fingers; the "
                          "nfets stand under the pfets' gates")

    for name in SWITCH_CELLS:
        size = values[name]
        for device in ("cascode", "switch"):
            where = f"{path}: {name}.{device}"
            if size[f"{device}_w_um"] / size[f"{device}_fingers"] < TRANSISTOR_MIN_W_UM:
                raise DesignError(f"{where}_w_um over {name}.{device}_fingers gives fingers below "
                                  f"{TRANSISTOR_MIN_W_UM} um")
            if size[f"{device}_l_um"] < SWITCH_MIN_L_UM:
                raise DesignError(f"{where}_l_um is below the {SWITCH_MIN_L_UM} um of nfet_01v8")
        # both ends of an even switch are its source, so M3 and M4 stand mirrored about the cascode
        if size["switch_fingers"] % 2:
            raise DesignError(f"{path}: {name}.switch_fingers is {size['switch_fingers']}, not an even number")

    pdk_root = pdk_root or os.environ.get("PDK_ROOT", "")
    pdk = values["process"]["pdk"]
    if not pdk_root or not (Path(pdk_root) / pdk / "libs.tech").is_dir():
        raise DesignError(f"{path}: process.pdk {pdk!r} is not installed under PDK_ROOT ({pdk_root or 'unset'})")

    return Design(path, values)


def update(path, changes):
    """Rewrites the values of existing keys in place; changes maps 'section.key' to a number.

    The new text is checked by load() before it replaces the file, so a failed update leaves the
    file as it was.
    """
    path = Path(path)
    lines = path.read_text().splitlines(keepends=True)
    section = None
    pending = dict(changes)
    for index, line in enumerate(lines):
        stripped = line.strip()
        if stripped.startswith("[") and stripped.endswith("]"):
            section = stripped[1:-1].strip()
            continue
        if "=" not in stripped or stripped.startswith("#"):
            continue
        name = stripped.split("=", 1)[0].strip()
        key = f"{section}.{name}"
        if key in pending:
            value = pending.pop(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise DesignError(f"{path}: {key}: refusing to write {value!r}")
            text = repr(value) if isinstance(value, int) else f"{value:.6g}"
            if isinstance(value, float) and "." not in text and "e" not in text:
                text += ".0"
            lines[index] = f"{name} = {text}\n"
    if pending:
        raise DesignError(f"{path}: no such keys to update: {', '.join(sorted(pending))}")
    new_text = "".join(lines)
    trial = path.with_name(path.name + ".new")
    trial.write_text(new_text)
    try:
        load(trial)
    except DesignError as error:
        trial.unlink()
        raise DesignError(f"{path}: update refused: {error}") from None
    trial.replace(path)
