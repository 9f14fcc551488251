import os
import subprocess
import sys

import pytest

from veegrid import build, design

ROOT = design.DEFAULT_PATH.parent.parent
GOOD = design.DEFAULT_PATH.read_text()


def write(tmp_path, text):
    path = tmp_path / "dac10.toml"
    path.write_text(text)
    return path


def test_product_file_loads():
    loaded = design.load()
    assert loaded["dac.lsb_current_ua"] == 10.0
    assert loaded.full_scale_ua == pytest.approx(10230.0)


def test_missing_file(tmp_path):
    with pytest.raises(design.DesignError, match="sizing file not found"):
        design.load(tmp_path / "absent.toml")


def test_garbled_file(tmp_path):
    path = write(tmp_path, GOOD.replace("bits = 10", "bits = = 10"))
    with pytest.raises(design.DesignError, match="not readable as TOML"):
        design.load(path)


def test_missing_key(tmp_path):
    path = write(tmp_path, GOOD.replace("load_ohm = 50.0\n", ""))
    with pytest.raises(design.DesignError, match=r"missing key dac\.load_ohm"):
        design.load(path)


def test_missing_section(tmp_path):
    text = GOOD.split("[bench]")[0]
    with pytest.raises(design.DesignError, match=r"missing section \[bench\]"):
        design.load(write(tmp_path, text))


@pytest.mark.parametrize("bad", ['"ten"', "-10.0", "0.0", "nan", "true"])
def test_garbled_value(tmp_path, bad):
    path = write(tmp_path, GOOD.replace("lsb_current_ua = 10.0", f"lsb_current_ua = {bad}"))
    with pytest.raises(design.DesignError, match=r"dac\.lsb_current_ua"):
        design.load(path)


def test_fraction_where_count_expected(tmp_path):
    path = write(tmp_path, GOOD.replace("bits = 10\n", "bits = 10.5\n"))
    with pytest.raises(design.DesignError, match=r"dac\.bits: expected a whole number"):
        design.load(path)


def test_lowest_output_just_past_tolerance(tmp_path):
    # 1.2885 V is what 1023 LSB into 50 ohm from 1.8 V gives; 0.2 mV off must be refused
    path = write(tmp_path, GOOD.replace("lowest_output_v = 1.2885", "lowest_output_v = 1.2887"))
    with pytest.raises(design.DesignError, match="lowest_output_v"):
        design.load(path)
    path = write(tmp_path, GOOD.replace("lowest_output_v = 1.2885", "lowest_output_v = 1.28855"))
    assert design.load(path)["dac.lowest_output_v"] == 1.28855


def test_wrong_kit_name(tmp_path):
    path = write(tmp_path, GOOD.replace('pdk = "sky130A"', 'pdk = "nokit"'))
    with pytest.raises(design.DesignError, match="'nokit' is not installed"):
        design.load(path)


def test_unknown_cell():
    with pytest.raises(build.BuildError, match="unknown cell nocell"):
        build.order(["unit_cell", "nocell"])


def test_order_puts_placed_cells_first():
    assert build.order(["abut_unit_cell"]) == ["unit_cell", "abut_unit_cell"]


def run_make(*arguments):
    return subprocess.run(["make", "-s", "views", *arguments], cwd=ROOT, capture_output=True, text=True,
                          env=dict(os.environ, PYTHON=sys.executable))


def test_make_stops_on_unknown_cell():
    result = run_make("CELLS=nocell")
    assert result.returncode != 0
    assert "unknown cell nocell" in result.stderr


def test_make_stops_on_missing_key(tmp_path):
    path = write(tmp_path, GOOD.replace("switch_l_um = 0.15\n", ""))
    result = run_make(f"DESIGN={path}")
    assert result.returncode != 0
    assert "missing key unit_cell.switch_l_um" in result.stderr
    assert str(path) in result.stderr


def test_make_stops_on_missing_file(tmp_path):
    result = run_make(f"DESIGN={tmp_path / 'absent.toml'}")
    assert result.returncode != 0
    assert "sizing file not found" in result.stderr
