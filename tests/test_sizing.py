import json
import math
import shutil
from pathlib import Path

import numpy
import pytest

from veegrid import design
from veegrid.analysis import sizing
from veegrid.analysis.figures import FigureError, agreement
from veegrid.analysis.sizing import SizingError, SweepRow

ROOT = Path(__file__).resolve().parent.parent


def test_yield_constant_at_99_7_percent():
    assert round(sizing.yield_constant(0.997), 3) == 2.968


def test_thesis_constant_is_a_higher_yield():
    assert sizing.yield_of_constant(3.2) == pytest.approx(0.99863, abs=1e-5)


@pytest.mark.parametrize("bad", [0, 1, 1.0001, -0.1, True, "0.997"])
def test_yield_outside_open_interval_is_refused(bad):
    with pytest.raises(SizingError, match="yield"):
        sizing.yield_constant(bad)


def test_per_sample_yield():
    assert sizing.per_sample_yield(0.997, 40) == pytest.approx(0.997 ** (1 / 40))
    with pytest.raises(SizingError, match="samples"):
        sizing.per_sample_yield(0.997, 0)


def test_unit_sigma_hand_value():
    # 0.5 / (2.96774 x 0.5 x sqrt(1023)) = 0.5 / 47.461
    assert sizing.unit_sigma(10, 0.5, 0.997) == pytest.approx(0.010535, rel=1e-4)


def test_unit_area_hand_value():
    # (4 x 25e-6 / 0.0625 + 1e-4) / 1e-4 = 17
    assert sizing.unit_area(0.01, 5.0, 1.0, 0.25) == pytest.approx(17.0)
    assert sizing.predicted_sigma(17.0, 5.0, 1.0, 0.25) == pytest.approx(0.01)


def test_aspect_ratio_hand_value():
    assert sizing.aspect_ratio(10.0, 200.0, 0.25) == pytest.approx(1.6)


def test_unit_size_rounds_up_to_grid():
    assert sizing.unit_size(16.0, 1.0) == (4.0, 4.0)
    assert sizing.unit_size(10.0, 2.5) == (5.0, 2.0)
    width, length = sizing.unit_size(9.23, 1.52)
    assert width * length >= 9.23


@pytest.mark.parametrize("call", [
    lambda: sizing.unit_area(0.0, 5.0, 1.0, 0.25),
    lambda: sizing.unit_area(0.01, -5.0, 1.0, 0.25),
    lambda: sizing.aspect_ratio(0.0, 200.0, 0.25),
    lambda: sizing.aspect_ratio(10.0, 200.0, -0.25),
    lambda: sizing.segmentation_sweep(10, 0.0, 5.0, 1.0, 0.5),
    lambda: sizing.segmentation_sweep(10, 9.155, -5.0, 1.0, 0.5),
    lambda: sizing.unit_size(float("nan"), 1.0),
])
def test_non_positive_values_are_refused(call):
    with pytest.raises(SizingError, match="positive"):
        call()


def test_dnl_count():
    assert sizing.dnl_count(10, 0) == 1023
    assert sizing.dnl_count(10, 6) == 31
    assert sizing.dnl_count(10, 10) == 1
    with pytest.raises(SizingError):
        sizing.dnl_count(10, 11)


def test_sweep_with_thesis_areas_has_its_least_total_at_50_to_60_percent():
    rows = sizing.segmentation_sweep(10, 9.155, 5.0, 1.0, 0.5)
    assert [row.thermometer_bits for row in rows] == list(range(11))
    assert sizing.least_total(rows).thermometer_bits in (5, 6)
    assert rows[6].dnl_area == pytest.approx(9.155 * 31)
    assert rows[6].decode_area == pytest.approx(320.0)


def test_sweep_with_the_tighter_inl_bound_moves_to_30_percent():
    # recorded as a departure from the thesis's figure 3.8
    rows = sizing.segmentation_sweep(10, 9.155, 5.0, 0.5, 0.5)
    assert sizing.least_total(rows).thermometer_bits == 3


def test_least_total_in_either_order():
    small = SweepRow(4, 10.0, 1.0, 1.0)
    large = SweepRow(5, 12.0, 1.0, 1.0)
    assert sizing.least_total([small, large]) is small
    assert sizing.least_total([large, small]) is small
    with pytest.raises(SizingError, match="empty"):
        sizing.least_total([])


def test_worst_inl_exceeds_its_one_code_bound_more_often_than_the_yield_says():
    # 1,024 units of unit sigma: the end-point INL over all codes passes C/2 sqrt(1023) sigma
    # far more often than 0.3 %, close to 2 exp(-C^2 / 2)
    generator = numpy.random.default_rng(20261222)
    constant = sizing.yield_constant(0.997)
    trials = 4000
    units = generator.standard_normal((trials, 1024))
    steps = numpy.cumsum(units, axis=1)
    codes = numpy.arange(1, 1025)
    inl = steps - codes * steps[:, -1:] / 1024
    worst = numpy.abs(inl).max(axis=1)
    fraction = numpy.mean(worst > constant * sizing.inl_factor(10))
    assert 0.012 < fraction < 0.04
    assert 2 * math.exp(-constant ** 2 / 2) == pytest.approx(0.0245, abs=0.001)


def test_design_update_writes_only_named_keys(tmp_path):
    path = tmp_path / "dac10.toml"
    shutil.copy(design.DEFAULT_PATH, path)
    before = path.read_text()
    design.update(path, {"unit_cell.source_w_um": 3.5})
    after = path.read_text()
    assert design.load(path)["unit_cell.source_w_um"] == 3.5
    assert [line for line in after.splitlines() if line not in before.splitlines()] == ["source_w_um = 3.5"]


def test_design_update_of_unknown_key_leaves_file(tmp_path):
    path = tmp_path / "dac10.toml"
    shutil.copy(design.DEFAULT_PATH, path)
    before = path.read_text()
    with pytest.raises(design.DesignError, match="no such keys"):
        design.update(path, {"unit_cell.source_w_um": 3.5, "unit_cell.nokey": 1.0})
    assert path.read_text() == before


def test_design_update_that_breaks_the_file_is_refused(tmp_path):
    path = tmp_path / "dac10.toml"
    shutil.copy(design.DEFAULT_PATH, path)
    before = path.read_text()
    with pytest.raises(design.DesignError, match="update refused"):
        design.update(path, {"unit_cell.source_w_um": -1.0})
    with pytest.raises(design.DesignError, match="refusing"):
        design.update(path, {"unit_cell.source_w_um": float("nan")})
    assert path.read_text() == before
    assert not (tmp_path / "dac10.toml.new").exists()


@pytest.mark.parametrize("bad", ["0", "1.0", "1.2", "-0.5"])
def test_sizing_file_yield_out_of_range(tmp_path, bad):
    path = tmp_path / "dac10.toml"
    path.write_text(design.DEFAULT_PATH.read_text().replace("yield = 0.997", f"yield = {bad}"))
    with pytest.raises(design.DesignError, match=r"sizing\.yield"):
        design.load(path)


def test_committed_spread_run_agrees_with_equation_3_5():
    results = json.loads((ROOT / "doc/sizing_run.json").read_text())
    spread = results["spread"]
    product = design.load()
    # the run must be of the unit now in the sizing file
    assert spread["width_um"] == product["unit_cell.source_w_um"]
    assert spread["length_um"] == product["unit_cell.source_l_um"]
    assert spread["samples"] == 200
    agreement(spread["sigma_pct"], spread["predicted_pct"], 0.20)


@pytest.mark.parametrize("factor", [2.0, 0.5, 1.21, 0.79])
def test_spread_outside_20_percent_fails(factor):
    with pytest.raises(FigureError, match="outside"):
        agreement(factor * 1.0, 1.0, 0.20)


def test_committed_mirror_run_agrees_with_pelgrom():
    run = json.loads((ROOT / "doc/mirror_run.json").read_text())
    product = design.load()
    assert run["width_um"] == product["unit_cell.source_w_um"]
    assert run["length_um"] == product["unit_cell.source_l_um"]
    assert run["samples"] == 200
    agreement(run["sigma_pct"], run["predicted_pct"], 0.25)


@pytest.mark.parametrize("factor", [2.0, 0.5, 1.26, 0.74])
def test_mirror_spread_outside_25_percent_fails(factor):
    with pytest.raises(FigureError, match="outside"):
        agreement(factor * 1.0, 1.0, 0.25)


def test_studies_write_into_the_project():
    from veegrid.analysis import study
    assert (study.ROOT / "design" / "dac10.toml").is_file()
    assert (study.ROOT / "doc").is_dir()
