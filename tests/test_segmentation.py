import json
import math
import shutil
from pathlib import Path

import pytest

from veegrid import design
from veegrid.analysis import segmentation, sizing
from veegrid.analysis.sizing import SizingError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "segmentation"
DECODER = CASES / "decoder_seg6.lef"
COMMITTED_LEF = ROOT / "lef"


@pytest.fixture(scope="module")
def product():
    return design.load()


# the drawn sweep

def hand_sweep(decoders):
    # unit area 1, logic 1 a cell, INL 1.0 and DNL 0.5 LSB: the INL bound needs 1023 / 16 = 63.9375
    return sizing.drawn_sweep(10, 1.0, 1.0, decoders, 1.0, 0.5)


def test_hand_case():
    rows = hand_sweep({4: 10.0, 5: 20.0, 6: 30.0, 7: 40.0})
    totals = {row.thermometer_bits: row.total_area for row in rows}
    assert totals[4] == pytest.approx(127 + 16 + 10)
    assert totals[5] == pytest.approx(63.9375 + 32 + 20)
    assert totals[6] == pytest.approx(63.9375 + 64 + 30)
    assert totals[7] == pytest.approx(63.9375 + 128 + 40)
    assert totals[3] == pytest.approx(255 + 8)
    assert [row.thermometer_bits for row in rows if row.bound] == [0, 1, 2, 3, 8, 9, 10]
    assert sizing.least_drawn(rows).thermometer_bits == 5


@pytest.mark.parametrize("at_4, at_5, least", [(10.0, 60.0, 4), (60.0, 10.0, 5)])
def test_unequal_decoders_in_both_orders_pick_the_least(at_4, at_5, least):
    rows = hand_sweep({4: at_4, 5: at_5, 6: 200.0, 7: 200.0})
    assert sizing.least_drawn(rows).thermometer_bits == least


def test_lower_bound_below_every_drawn_total_is_undecided():
    rows = hand_sweep({4: 300.0, 5: 300.0, 6: 300.0, 7: 300.0})
    with pytest.raises(SizingError, match="undecided: M = 3"):
        sizing.least_drawn(rows)


def test_lower_bound_just_above_the_least_is_decided():
    # M = 3 needs at least 263; M = 5 totals 263 - 0.001
    rows = hand_sweep({4: 300.0, 5: 263 - 0.001 - 63.9375 - 32, 6: 300.0, 7: 300.0})
    assert sizing.least_drawn(rows).thermometer_bits == 5
    rows = hand_sweep({4: 300.0, 5: 263 - 63.9375 - 32, 6: 300.0, 7: 300.0})
    with pytest.raises(SizingError, match="undecided"):
        sizing.least_drawn(rows)


def test_missing_decoder_area_fails():
    with pytest.raises(SizingError, match="no decoder area at M = 7"):
        hand_sweep({4: 10.0, 5: 20.0, 6: 30.0})


@pytest.mark.parametrize("bad", ["20", float("nan"), -20.0, 0.0, True, None])
def test_garbled_decoder_area_fails(bad):
    with pytest.raises(SizingError, match="decoder area at M = 5 must be a positive number"):
        hand_sweep({4: 10.0, 5: bad, 6: 30.0, 7: 40.0})


def test_decoder_area_at_an_unbuilt_segmentation_fails():
    with pytest.raises(SizingError, match="decoder area at M = 8"):
        hand_sweep({4: 10.0, 5: 20.0, 6: 30.0, 7: 40.0, 8: 50.0})
    with pytest.raises(SizingError, match="must map M"):
        hand_sweep([10.0, 20.0, 30.0, 40.0])


# areas from LEF

def test_logic_row_of_the_committed_cells():
    cells, area = segmentation.logic_row(COMMITTED_LEF)
    assert [cell for cell, _, _ in cells] == ["aoi21", "inverter", "inverter", "driver"]
    assert area == pytest.approx((2.20 + 2 * 1.18 + 12.34) * 4.80)


def test_logic_cell_of_another_height_fails(tmp_path):
    for cell in ("aoi21", "inverter", "driver"):
        shutil.copy(COMMITTED_LEF / f"{cell}.lef", tmp_path)
    path = tmp_path / "inverter.lef"
    path.write_text(path.read_text().replace("BY 4.800", "BY 4.900"))
    with pytest.raises(SizingError, match="4.8, 4.9 um tall"):
        segmentation.logic_row(tmp_path)


def test_decoder_size_of_its_own_seg():
    assert segmentation.decoder_size(DECODER, 6) == (60.0, 25.0)


def test_decoder_of_another_seg_fails():
    with pytest.raises(SizingError, match="not those of SEG 5; not at SEG 5: col3, col4, col5, col6; missing: bit4"):
        segmentation.decoder_size(DECODER, 5)


SIZE = "SIZE 60.000 BY 25.000 ;"


@pytest.mark.parametrize("changes, match", [
    ([(SIZE, "")], "has no SIZE"),
    ([(SIZE, "SIZE 60.000 BY ;")], "expected SIZE width BY height"),
    ([(SIZE, "SIZE sixty BY 25.000 ;")], "expected 2 numbers"),
    ([(SIZE, "SIZE 0.000 BY 25.000 ;")], "width of 0"),
    ([(SIZE, "SIZE 60.000 BY nan ;")], "height of nan"),
    ([("MACRO decoder", "MACRO other"), ("END decoder", "END other")], "holds no MACRO decoder"),
    ([("END decoder", "END")], "out of place"),
])
def test_garbled_decoder_lef_fails(tmp_path, changes, match):
    text = DECODER.read_text()
    for old, new in changes:
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / "decoder.lef"
    path.write_text(text)
    with pytest.raises(SizingError, match=match):
        segmentation.decoder_size(path, 6)


def test_missing_decoder_lef_fails(tmp_path):
    with pytest.raises(SizingError, match="no LEF at"):
        segmentation.decoder_size(tmp_path / "decoder.lef", 6)


def test_estimate_by_hand():
    # SEG 6: 7 row lines, 7 column lines, 4 bits, 8 row clocks and clkb
    assert segmentation.decoder_estimate(6, 7.776) == pytest.approx(2 * 7.776 * 27)


# records

def test_record_is_read_back(tmp_path, monkeypatch):
    monkeypatch.setattr(segmentation, "commit", lambda: "0000000")
    segmentation.record(6, DECODER, tmp_path)
    entry = segmentation.read_record(6, tmp_path)
    assert entry["area_um2"] == 1500.0 and entry["commit"] == "0000000"
    assert segmentation.read_record(5, tmp_path) is None
    with pytest.raises(SizingError, match="not those of SEG 5"):
        segmentation.record(5, DECODER, tmp_path)


@pytest.mark.parametrize("text, match", [
    ("{", "not readable as JSON"),
    ('{"seg": 5, "width_um": 60, "height_um": 25, "area_um2": 1500}', "not a record of SEG 6"),
    ('{"seg": 6, "width_um": 60, "height_um": 25, "area_um2": 1400}', "not width_um times height_um"),
    ('{"seg": 6, "width_um": 60, "height_um": "25", "area_um2": 1500}', "height_um must be a positive number"),
    ('{"seg": 6, "width_um": 60, "area_um2": 1500}', "height_um must be a positive number"),
    ("[6]", "not a record of SEG 6"),
])
def test_garbled_record_fails(tmp_path, text, match):
    segmentation.record_path(6, tmp_path).write_text(text)
    with pytest.raises(SizingError, match=match):
        segmentation.read_record(6, tmp_path)
    with pytest.raises(SizingError, match=match):
        segmentation.decoder_areas(7.776, estimate_missing=True, folder=tmp_path)


def test_missing_record_fails_unless_estimates_are_asked_for(tmp_path, monkeypatch):
    monkeypatch.setattr(segmentation, "commit", lambda: "0000000")
    segmentation.record(6, DECODER, tmp_path)
    with pytest.raises(SizingError, match="no drawn decoder area at SEG 4"):
        segmentation.decoder_areas(7.776, folder=tmp_path)
    areas = segmentation.decoder_areas(7.776, estimate_missing=True, folder=tmp_path)
    assert areas[6] == (1500.0, "drawn, build/lef/decoder.lef at 0000000")
    assert areas[4][1] == "estimated"
    assert areas[4][0] == pytest.approx(segmentation.decoder_estimate(4, 7.776))


# the sizing study's estimate

def test_committed_sizing_record_gives_its_estimate_sweep(product):
    unit, cell, rows = segmentation.sizing_record(product)
    assert cell == pytest.approx(89.7064)
    assert sizing.least_total(rows).thermometer_bits == 5


@pytest.mark.parametrize("change", ["area", "sweep", "text", "missing key"])
def test_garbled_sizing_record_fails(tmp_path, product, change):
    run = json.loads((ROOT / "doc" / "sizing_run.json").read_text())
    path = tmp_path / "sizing_run.json"
    if change == "area":
        run["decode_area_um2"] *= 1.01
    elif change == "sweep":
        run["own_sweep"][5][3] = "7578"
    elif change == "missing key":
        del run["dnl_unit_area_um2"]
    path.write_text("{" if change == "text" else json.dumps(run))
    with pytest.raises(SizingError):
        segmentation.sizing_record(product, path)


def test_missing_sizing_record_fails(tmp_path, product):
    with pytest.raises(SizingError, match="no sizing record"):
        segmentation.sizing_record(product, tmp_path / "sizing_run.json")


# the whole report, on the committed LEF and a decoder record at SEG 6

def test_report_marks_drawn_and_estimated_decoders(tmp_path, monkeypatch):
    monkeypatch.setattr(segmentation, "commit", lambda: "0000000")
    segmentation.record(6, DECODER, tmp_path)
    result = segmentation.report(estimate_missing=True, lef_dir=COMMITTED_LEF, folder=tmp_path,
                                 run_path=tmp_path / "run.json", figure=tmp_path / "sweep.png")
    assert result["decoder"]["6"]["source"].startswith("drawn")
    assert all(result["decoder"][seg]["source"] == "estimated" for seg in ("4", "5", "7"))
    assert result["logic_row_um2"] == pytest.approx(81.12)
    six = next(line for line in result["drawn_sweep"] if line["m"] == 6)
    assert six["decoder_block_um2"] == pytest.approx(1500.0)
    assert six["decoder_um2"] == pytest.approx(64 * 81.12 + 1500.0)
    assert result["estimate_optimum"] == 5 and result["drawn_optimum"] == 5
    assert math.isclose(json.loads((tmp_path / "run.json").read_text())["logic_row_um2"], 81.12)
    assert (tmp_path / "sweep.png").stat().st_size > 0
