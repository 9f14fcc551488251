import json
import subprocess
from pathlib import Path

import pytest

from veegrid import build, design
from veegrid.analysis import corners, ladder, reference_probe
from veegrid.analysis.reference_probe import ProbeError
from veegrid.blocks import trim_ladder

ROOT = Path(__file__).resolve().parent.parent
RECORD = ROOT / "doc" / "reference_probe.json"
EXTRACTED = ROOT / "build" / "extracted"
LADDERS = ["trim_ladder", "trim_ladder_r2"]
RUNS = ROOT / "build" / "trim_ladder_tests"
GOOD = design.DEFAULT_PATH.read_text()
STEP_LIMIT_PCT = 2.94
COUNT_TOLERANCE = 0.02


@pytest.fixture(scope="module")
def product():
    return design.load()


@pytest.fixture(scope="module")
def record():
    return json.loads(RECORD.read_text())


@pytest.fixture(scope="module")
def extracted():
    result = subprocess.run(["signoff", "extract", "signoff/dac10_ci.toml", *LADDERS], cwd=ROOT,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    return {name: EXTRACTED / f"{name}.spice" for name in LADDERS}


# the description

@pytest.mark.parametrize("name, key", [("trim_ladder", "unit_l_um"), ("trim_ladder_r2", "r2_unit_l_um")])
def test_ladder_holds_base_and_binary_segments_with_a_dummy_at_each_end(product, name, key):
    cell = trim_ladder.describe(product, name)
    trim = product.values["trim"]
    assert cell.name == name
    assert {dict(passive.params)["L"] for passive in cell.passives} == {trim[key]}
    assert len(cell.passives) == trim["base_units"] + (1 << trim["segments"]) - 1 + 2
    assert [device.g for device in cell.devices] == [f"trim_n{bit}" for bit in range(trim["segments"])]
    assert all(device.b == "vss" and device.nf == trim["switch_fingers"] for device in cell.devices)
    dummies = [passive for passive in cell.passives if passive.name in trim_ladder.DUMMIES]
    assert all(net == "vss" for passive in dummies for _, net in passive.pins)


def test_code_puts_base_plus_code_units_in_series():
    for code in range(16):
        units, _ = trim_ladder.units(36, 4, code)
        assert sum(carries for *_, carries in units) == 36 + code


def write(tmp_path, text):
    path = tmp_path / "dac10.toml"
    path.write_text(text)
    return path


@pytest.mark.parametrize("old, new, key", [
    ("segments = 4", "segments = 0", r"trim\.segments"),
    ("unit_l_um = 0.83", "unit_l_um = 0.0", r"trim\.unit_l_um"),
    ("unit_l_um = 0.83", "unit_l_um = -0.83", r"trim\.unit_l_um"),
    ("unit_l_um = 0.83", "unit_l_um = 0.495", r"trim\.unit_l_um"),
    ("r2_unit_l_um = 8.2", "r2_unit_l_um = 0.495", r"trim\.r2_unit_l_um"),
    ("r2_unit_l_um = 8.2\n", "", r"trim\.r2_unit_l_um"),
    ("unit_w_um = 2.85", "unit_w_um = 2.8", r"trim\.unit_w_um"),
    ("base_units = 36", "base_units = 36.5", r"trim\.base_units"),
    ("switch_fingers = 24", "switch_fingers = 286", r"trim\.switch_w_um"),
    ("switch_l_um = 0.15", "switch_l_um = 0.145", r"trim\.switch_l_um"),
    ("segments = 4", "segments = 9", r"trim\.segments"),
    ('pdk = "sky130A"', 'pdk = "nokit"', r"process\.pdk 'nokit'"),
])
def test_ladder_refuses_a_bad_sizing_file_naming_the_key(tmp_path, old, new, key):
    assert old in GOOD
    with pytest.raises(design.DesignError, match=key):
        design.load(write(tmp_path, GOOD.replace(old, new)))


def test_shortest_unit_and_narrowest_finger_load(tmp_path):
    text = GOOD.replace("unit_l_um = 0.83", "unit_l_um = 0.5").replace("switch_fingers = 24", "switch_fingers = 285")
    assert design.load(write(tmp_path, text))["trim.unit_l_um"] == 0.5


def test_make_stops_on_a_ladder_with_no_segment(tmp_path):
    path = write(tmp_path, GOOD.replace("segments = 4", "segments = 0"))
    result = subprocess.run(["make", "-s", "views", "CELLS=trim_ladder", f"DESIGN={path}"], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "trim.segments" in result.stderr


def test_ring_list_names_the_ladder():
    assert build.order(["abut_trim_ladder"]) == ["trim_ladder", "abut_trim_ladder"]
    assert build.order(["abut_trim_ladder_r2"]) == ["trim_ladder_r2", "abut_trim_ladder_r2"]


def test_unknown_ladder_is_refused(product):
    with pytest.raises(ValueError, match="no trim ladder trim_ladder_r3"):
        trim_ladder.describe(product, "trim_ladder_r3")


def test_r2_unit_is_the_hand_design_drawn_on_the_grid(record, product):
    assert abs(product["trim.r2_unit_l_um"] - record["r2_unit_l_um"]) <= 0.005


# the extracted ladder

# R1 from the Q8 emitters with the PTAT current, R2 from vss with the rest of the branch current;
# the step in resistance is the step in the current of a branch held across the ladder
@pytest.mark.parametrize("name", LADDERS)
@pytest.mark.parametrize("corner", ["ss_m40", "ff_125"])
def test_ladder_rises_with_the_code_where_it_sits(extracted, record, product, name, corner):
    trim = product.values["trim"]
    bottom, current = ladder.operating_point(record, corner, name)
    found = ladder.resistances(extracted[name], corners.corner_header(corner), range(1 << trim["segments"]),
                               trim["segments"], bottom, current, RUNS / f"{name}_{corner}", name)
    assert ladder.monotonic_faults(found) == []
    assert ladder.step_faults(found, STEP_LIMIT_PCT) == []


@pytest.mark.parametrize("name", LADDERS)
def test_extracted_resistance_counts_the_units(extracted, record, product, name):
    trim = product.values["trim"]
    header = corners.corner_header("tt_27")
    bottom, current = ladder.operating_point(record, "tt_27", name)
    found = ladder.resistances(extracted[name], header, [0, 1, 2, 4, 8, 15], trim["segments"], bottom, current,
                               RUNS / f"{name}_counts", name)
    unit = ladder.unit_resistance(header, trim["unit_w_um"], trim_ladder.unit_length(product, name), bottom,
                                  current, RUNS / f"{name}_unit")
    assert ladder.count_faults(found, unit, trim["base_units"], COUNT_TOLERANCE) == []


# the checks themselves

def test_count_just_past_tolerance_fails():
    assert ladder.count_faults({1: 37 * 1.0199}, 1.0, 36, COUNT_TOLERANCE) == []
    assert ladder.count_faults({1: 37 * 1.0201}, 1.0, 36, COUNT_TOLERANCE) != []
    # a swapped bit order puts 8 units in at code 1, a swapped sense 15 at code 0
    assert ladder.count_faults({1: 44.0, 0: 51.0}, 1.0, 36, COUNT_TOLERANCE) != []


def test_step_just_past_the_limit_fails():
    assert ladder.step_faults({0: 100.0, 1: 102.94}, STEP_LIMIT_PCT) == []
    assert ladder.step_faults({0: 100.0, 1: 102.95}, STEP_LIMIT_PCT) != []
    with pytest.raises(ProbeError, match="neighbouring"):
        ladder.step_faults({0: 100.0, 2: 101.0}, STEP_LIMIT_PCT)


def test_largest_step_is_found_in_either_order():
    assert ladder.largest_step_pct({0: 100.0, 1: 102.0, 2: 105.06}) == pytest.approx(3.0)
    assert ladder.largest_step_pct({0: 100.0, 1: 103.0, 2: 105.06}) == pytest.approx(3.0)


def test_ladder_command_fails_without_its_inputs(tmp_path, record):
    assert ladder.main(["--record", str(tmp_path / "absent.json")]) == 1
    path = tmp_path / "record.json"
    path.write_text(json.dumps(record))
    assert ladder.main(["--record", str(path), "--extracted", str(tmp_path), "--corners", "tt_27"]) == 1


def test_a_flat_or_falling_step_fails():
    assert ladder.monotonic_faults({0: 100.0, 1: 100.0}) != []
    assert ladder.monotonic_faults({0: 100.0, 1: 99.0, 2: 101.0}) != []


def test_operating_points_of_both_ladders(record):
    row = record["corners"]["ss_m40"]
    assert ladder.operating_point(record, "ss_m40") == (row["r1_bottom_v"], row["ptat_ua"] * 1e-6)
    bottom, current = ladder.operating_point(record, "ss_m40", "trim_ladder_r2")
    branch = record["core_current_ua"] * (1 + row["trimmed_error_pct"] / 100)
    assert bottom == 0.0 and current == pytest.approx((branch - row["ptat_ua"]) * 1e-6)


def test_missing_or_unphysical_operating_point_fails(record):
    with pytest.raises(ProbeError, match="no operating point at tt_0"):
        ladder.operating_point(record, "tt_0", "trim_ladder_r2")
    changed = json.loads(json.dumps(record))
    changed["corners"]["ss_m40"]["ptat_ua"] = changed["core_current_ua"] * 2
    with pytest.raises(ProbeError, match="does not lie between"):
        ladder.operating_point(changed, "ss_m40", "trim_ladder_r2")
    with pytest.raises(ProbeError, match="no ladder trim_ladder_r3"):
        ladder.operating_point(record, "ss_m40", "trim_ladder_r3")


def test_missing_and_garbled_netlists_fail(tmp_path):
    header = "* run at tt, 1.8 V, 27 C\n.param vdd=1.8\n.temp 27\n"
    with pytest.raises(ProbeError, match="no ladder netlist"):
        ladder.resistances(tmp_path / "absent.spice", header, [0], 4, 0.0, 1e-6, tmp_path / "run")
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(".subckt other a b\n.ends\n")
    with pytest.raises(ProbeError, match="no .subckt trim_ladder"):
        ladder.resistances(garbled, header, [0], 4, 0.0, 1e-6, tmp_path / "run")
    garbled.write_text(".subckt trim_ladder bottom top trim_n0 trim_n1 trim_n2 trim_n3 vss\n.ends\n")
    with pytest.raises(ProbeError, match="has ports bottom top"):
        ladder.resistances(garbled, header, [0], 4, 0.0, 1e-6, tmp_path / "run")
    # R1's netlist read as R2's
    garbled.write_text(".subckt trim_ladder top bottom trim_n0 trim_n1 trim_n2 trim_n3 vss\n.ends\n")
    with pytest.raises(ProbeError, match="no .subckt trim_ladder_r2"):
        ladder.resistances(garbled, header, [0], 4, 0.0, 1e-6, tmp_path / "run", "trim_ladder_r2")


# the committed hand design

def test_committed_probe_is_of_the_ladder_in_the_sizing_file(record, product):
    trim = product.values["trim"]
    assert record["ladder"] == {
        "unit_w_um": trim["unit_w_um"], "unit_l_um": trim["unit_l_um"], "base_units": trim["base_units"],
        "segments": trim["segments"], "switch_w_um": trim["switch_w_um"], "switch_l_um": trim["switch_l_um"],
        "switch_fingers": trim["switch_fingers"]}
    assert reference_probe.check(record) == []


@pytest.mark.parametrize("key, value, says", [
    ("largest_step_pct", 2.9401, "largest step"),
    ("switch_take_pct", 0.5301, "the switches take"),
    ("reach_margin_pct", -0.001, "miss the target"),
    ("ptat_share_tt_27", 0.3499, "PTAT share"),
    ("ptat_share_tt_27", 0.4301, "PTAT share"),
])
def test_hand_design_just_past_a_limit_is_a_fault(record, key, value, says):
    changed = json.loads(json.dumps(record))
    changed[key] = value
    faults = reference_probe.check(changed)
    assert len(faults) == 1 and says in faults[0]


def test_switch_just_past_its_ron_limit_is_a_fault(record):
    changed = json.loads(json.dumps(record))
    changed["switch"]["ss_m40"]["r1"]["ron_times_ptat_mv"] = 0.1001
    assert any("Ron I_PTAT" in fault for fault in reference_probe.check(changed))
    changed["corners"]["ss_m40"]["monotonic"] = False
    assert any("does not fall" in fault for fault in reference_probe.check(changed))
