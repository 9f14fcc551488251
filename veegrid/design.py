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
    "bench": {"cascode_bias_v": float},
}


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
    if kind is str:
        if not isinstance(raw, str) or not raw:
            raise DesignError(f"{where}: expected a name, got {raw!r}")
        return raw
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

    pdk_root = pdk_root or os.environ.get("PDK_ROOT", "")
    pdk = values["process"]["pdk"]
    if not pdk_root or not (Path(pdk_root) / pdk / "libs.tech").is_dir():
        raise DesignError(f"{path}: process.pdk {pdk!r} is not installed under PDK_ROOT ({pdk_root or 'unset'})")

    return Design(path, values)
