import shutil
import subprocess
from pathlib import Path

import pytest

from veegrid import design
from veegrid.analysis import decap
from veegrid.analysis.figures import FigureError
from veegrid.blocks import abut, bias_decap
from veegrid.layout.capacitor import mim
from veegrid.layout.tcl import Layout

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "bias_decap"
TILE = 30.0


@pytest.fixture(scope="module")
def product():
    return design.load()


# the extracted tile against area and perimeter

def test_extracted_tile_matches_area_and_perimeter(product, tmp_path):
    assert shutil.which("signoff"), "signoff is not on PATH"
    result = subprocess.run(["signoff", "extract", "signoff/dac10_ci.toml", "bias_decap"],
                            cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    size = product.values["bias_decap"]
    measured, hand, ratio = decap.check_extracted(decap.EXTRACTED, size["cap_w_um"], size["cap_l_um"], tmp_path)
    assert 0.9 <= ratio <= 1.1


def test_hand_value_of_a_tile():
    # camimc 2.00 fF/um2 and cpmimc 0.19 fF/um at the typical corner
    assert decap.mim_ff(TILE, TILE) == pytest.approx(2.0 * 900 + 0.19 * 120)
    assert decap.mim_ff(TILE, TILE, "low") == pytest.approx(1.778 * 900 + 0.03 * 120)


@pytest.mark.parametrize("case", ["high", "low"])
def test_tile_ten_percent_off_fails(case, tmp_path):
    with pytest.raises(FigureError, match="outside"):
        decap.check_extracted(CASES / f"{case}.spice", TILE, TILE, tmp_path)


@pytest.mark.parametrize("case, match", [
    ("absent", "not found"),
    ("truncated", "does not end"),
    ("garbled", "ngspice failed"),
])
def test_missing_or_garbled_netlist_fails(case, match, tmp_path):
    with pytest.raises(FigureError, match=match):
        decap.check_extracted(CASES / f"{case}.spice", TILE, TILE, tmp_path)


def test_ports_in_another_order_fail(tmp_path):
    netlist = tmp_path / "swapped.spice"
    netlist.write_text((CASES / "high.spice").read_text().replace("bias_decap vb vss", "bias_decap vss vb"))
    with pytest.raises(FigureError, match="not vb vss"):
        decap.read_subckt(netlist, "bias_decap", ("vb", "vss"))


# sizing by equation 7.5

def test_hd2_hand_value():
    # 1.8 V x 1 fF / (2 x 0.25 V x 10 pF) = 3.6e-4
    assert decap.hd2_dbc(1.0, 10000.0, 1.8, 0.25) == pytest.approx(-68.87, abs=0.01)


def test_product_tiles_meet_the_target_and_one_fewer_does_not(product):
    tiles = product["bias_decap.tiles"]
    figures = decap.sizing(product)
    assert figures["hd2_low_dbc"] <= decap.HD2_TARGET_DBC
    assert figures["hd2_typical_dbc"] < figures["hd2_low_dbc"]
    assert decap.sizing(product, tiles - 1)["hd2_low_dbc"] > decap.HD2_TARGET_DBC


def fake_kit(tmp_path, monkeypatch, relative, text):
    path = tmp_path / "sky130A" / "libs.tech" / relative
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))


@pytest.mark.parametrize("rules", [("50 0.3", "40.2 0.14"), ("40.2 0.14", "50 0.3")])
def test_coupling_takes_the_largest_rule_in_either_order(rules, tmp_path, monkeypatch):
    text = "".join(f" defaultsidewall    allm2 metal2      {rule}\n" for rule in rules)
    fake_kit(tmp_path, monkeypatch, decap.TECH_FILE, text)
    assert decap.met2_coupling_af_um(0.14) == pytest.approx(40.2 / 0.28)


@pytest.mark.parametrize("text, match", [
    ("+ camimc=  2.00e-15\n", "cpmimc is set 0 times"),
    ("+ camimc=  two\n+ cpmimc = 0.19e-15\n", "camimc is not a number"),
    ("+ camimc=  -2.00e-15\n+ cpmimc = 0.19e-15\n", "camimc must be positive"),
])
def test_missing_or_garbled_kit_coefficient_fails(text, match, tmp_path, monkeypatch):
    fake_kit(tmp_path, monkeypatch, decap.MIM_FILES["typical"], text)
    with pytest.raises(FigureError, match=match):
        decap.mim_coefficients()


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(FigureError, match="kit file not found"):
        decap.mim_coefficients()


# the tile and its abutment

def test_top_plate_carries_the_bias_net(product):
    cell = bias_decap.describe(product)
    (capacitor,) = cell.passives
    assert capacitor.pins == (("c0", "vb"), ("c1", "vss"))
    assert cell.port_names() == ["vb", "vss"]


def test_tile_draws_the_sized_capm_inside_a_full_bottom_plate(product):
    tile = bias_decap.layout(product)
    size = product.values["bias_decap"]
    (capm,) = [box for layer, box in tile.shapes if layer == "mimcap"]
    (plate,) = [box for layer, box in tile.shapes if layer == "m3"]
    assert (capm.width, capm.height) == (size["cap_w_um"], size["cap_l_um"])
    assert plate == tile.boundary
    assert capm.x0 - plate.x0 == capm.y0 - plate.y0 == bias_decap.MARGIN
    assert 2 * bias_decap.MARGIN >= 0.84
    assert {label[0]: label[1] for label in tile.labels} == {"vb": "m4", "vss": "m3"}


def test_abutment_keeps_one_bias_port_a_tile(product):
    cell = abut.describe(bias_decap.describe(product))
    assert cell.port_names() == ["vb_0", "vb_1", "vb_2", "vb_3", "vss"]


@pytest.mark.parametrize("w, l", [(0.99, 10.0), (10.0, 30.01)])
def test_capacitor_outside_the_kit_range_is_refused(w, l):
    with pytest.raises(ValueError, match="outside"):
        mim(Layout("cap"), 0, 0, w, l)


# the sizing file's table

GOOD = design.DEFAULT_PATH.read_text()


def write(tmp_path, text):
    path = tmp_path / "dac10.toml"
    path.write_text(text)
    return path


@pytest.mark.parametrize("key", ["cap_w_um", "cap_l_um", "tiles", "decoder_run_um"])
def test_missing_key_is_refused(key, tmp_path):
    text = "\n".join(line for line in GOOD.splitlines() if not line.startswith(f"{key} ="))
    with pytest.raises(design.DesignError, match=rf"missing key bias_decap\.{key}"):
        design.load(write(tmp_path, text))


def test_missing_table_is_refused(tmp_path):
    with pytest.raises(design.DesignError, match=r"missing section \[bias_decap\]"):
        design.load(write(tmp_path, GOOD.replace("[bias_decap]", "[decap]")))


@pytest.mark.parametrize("old, new, match", [
    ("cap_w_um = 30.0", 'cap_w_um = "thirty"', r"cap_w_um: expected a number"),
    ("cap_w_um = 30.0", "cap_w_um = true", r"cap_w_um: expected a number"),
    ("cap_l_um = 30.0", "cap_l_um = -30.0", r"cap_l_um: must be positive"),
    ("decoder_run_um = 5.0", "decoder_run_um = nan", r"decoder_run_um: must be positive"),
    ("tiles = 17", "tiles = 0", r"tiles: must be positive"),
    ("tiles = 17", "tiles = 16.5", r"tiles: expected a whole number"),
])
def test_garbled_value_is_refused(old, new, match, tmp_path):
    assert old in GOOD
    with pytest.raises(design.DesignError, match=rf"bias_decap\.{match}"):
        design.load(write(tmp_path, GOOD.replace(old, new)))
