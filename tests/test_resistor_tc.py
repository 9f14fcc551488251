from pathlib import Path

import pytest

from veegrid import design
from veegrid.analysis import resistor_tc
from veegrid.analysis.resistor_tc import ResistorTcError

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "resistor_tc_tests"
GOOD = design.DEFAULT_PATH.read_text()
# design review R21's figures for 10 uA in a 0p69 x 20 um unit on the kit's other library file
R21_VOLTS = {-40: 0.6476, 27: 0.5835, 125: 0.5151}
R21_ROUNDING_V = 0.00005
WORKERS = 2


@pytest.fixture(scope="module")
def product():
    return design.load()


@pytest.fixture(scope="module")
def devices(product):
    return {**resistor_tc.unit_devices(resistor_tc.units(product)), **resistor_tc.R21_DEVICE}


@pytest.fixture(scope="module")
def other(devices):
    return resistor_tc.simulate(resistor_tc.other_headers(), devices, RUNS / "other", WORKERS)


# the simulator against the sized TC

@pytest.mark.parametrize("process", resistor_tc.PROCESSES)
def test_signoff_lines_give_the_tc_the_units_were_sized_for(product, devices, process):
    volts = resistor_tc.simulate(resistor_tc.signoff_headers(process), devices, RUNS / process, WORKERS)
    measured = resistor_tc.measure(volts, devices)
    assert resistor_tc.faults(measured, resistor_tc.sized(product)) == []


def test_other_library_is_the_one_that_design_review_r21_quotes(other):
    for temperature, expected in R21_VOLTS.items():
        assert abs(other[temperature]["r21"] - expected) <= R21_ROUNDING_V


def test_other_library_fails_the_check(product, devices, other):
    found = resistor_tc.faults(resistor_tc.measure(other, devices), resistor_tc.sized(product))
    assert len(found) == 2
    assert all("sized for" in fault for fault in found)


# the check itself

def tc(value):
    return {"trim_ladder": {"tc_ppm_k": value}}


@pytest.mark.parametrize("offset, faulty", [(9.999, False), (-9.999, False), (10.001, True), (-10.001, True)])
def test_tc_just_past_the_tolerance_either_way_fails(offset, faulty):
    found = resistor_tc.faults(tc(-123.6 + offset), {"trim_ladder": -123.6})
    assert bool(found) == faulty


def test_unit_without_a_measured_tc_fails():
    assert "no TC measured" in resistor_tc.faults({}, {"trim_ladder": -123.6})[0]


def test_mean_tc_of_a_known_line():
    assert resistor_tc.mean_tc_ppm({-40: 1.0 - 67e-4, 27: 1.0, 125: 1.0 + 98e-4}) == pytest.approx(100.0)


@pytest.mark.parametrize("ohms, says", [
    ({-40: 640.0, 27: 641.0}, "no resistance at 125 C"),
    ({-40: 640.0, 27: 0.0, 125: 626.0}, "not all positive"),
    ({-40: 640.0, 27: float("nan"), 125: 626.0}, "not all positive"),
])
def test_missing_or_unphysical_resistance_fails(ohms, says):
    with pytest.raises(ResistorTcError, match=says):
        resistor_tc.mean_tc_ppm(ohms)


def test_run_missing_a_temperature_fails(devices):
    volts = {-40: {name: 1e-3 for name in devices}, 27: {name: 1e-3 for name in devices}}
    with pytest.raises(ResistorTcError, match="no voltage at 125 C"):
        resistor_tc.measure(volts, devices)


@pytest.mark.parametrize("stdout, says", [
    ("v_trim_ladder = 6.410000e-04\n", "not printed: v_trim_ladder_r2"),
    ("", "not printed: v_trim_ladder, v_trim_ladder_r2"),
    ("v_trim_ladder = 6.41e-04\nv_trim_ladder_r2 = nan\n", "not a finite number"),
    ("v_trim_ladder = 6.41e-04\nv_trim_ladder_r2 = 5.9e-03x\n", "not a number"),
    ("v_trim_ladder = 6.41e-04\nv_trim_ladder_r2 = 5.9e-03\nv_trim_ladder = 6.41e-04\n", "more than once"),
    ("v_trim_ladder = -6.41e-04\nv_trim_ladder_r2 = 5.9e-03\n", "trim_ladder not positive"),
])
def test_missing_or_garbled_simulator_output_fails(stdout, says):
    with pytest.raises(ResistorTcError, match=says):
        resistor_tc.read(stdout, ["trim_ladder", "trim_ladder_r2"])


def test_simulator_error_fails(tmp_path):
    text = resistor_tc.deck("* no models\n.temp 27\n", {"unit": ("nokit_resistor w=1 l=1", 1e-6, 0.0)})
    with pytest.raises(ResistorTcError, match="ngspice failed"):
        resistor_tc.run(tmp_path / "run", text, ["unit"])


def test_other_library_of_a_missing_kit_fails(tmp_path):
    with pytest.raises(ResistorTcError, match="no model library"):
        resistor_tc.other_headers(pdk_root=tmp_path / "nokit")


# the sized TC in the sizing file

@pytest.mark.parametrize("old, new, says", [
    ("unit_tc_ppm_k = -123.6\n", "", r"missing key trim\.unit_tc_ppm_k"),
    ("r2_unit_tc_ppm_k = -13.4", 'r2_unit_tc_ppm_k = "flat"', r"trim\.r2_unit_tc_ppm_k: expected a number"),
    ("unit_tc_ppm_k = -123.6", "unit_tc_ppm_k = nan", r"trim\.unit_tc_ppm_k: expected a number"),
])
def test_sizing_file_without_a_sized_tc_fails(tmp_path, old, new, says):
    assert old in GOOD
    path = tmp_path / "dac10.toml"
    path.write_text(GOOD.replace(old, new, 1))
    with pytest.raises(design.DesignError, match=says):
        design.load(path)
