"""ref80u's calibration: the shared mismatch draw, the reader, the target and the committed table."""

import json
import math
from concurrent.futures import ThreadPoolExecutor

import pytest

from veegrid import design as design_file
from veegrid.analysis import calibration, corners, reference
from veegrid.calibrate import RESIDUAL_LIMIT, CalibrationError

DESIGN = design_file.load(design_file.DEFAULT_PATH)
HEADER = "* run at tt, 1.8 V, 27 C\n.temp 27\n"


@pytest.fixture(scope="module")
def samples():
    return corners.sample_headers(calibration.SAMPLE_CORNER, 2)


def test_the_runs_of_one_calibration_share_a_draw(samples, tmp_path):
    jobs = [("first_08", samples[0], 8), ("first_03", samples[0], 3), ("second_08", samples[1], 8)]

    def one(job):
        name, header, code = job
        return calibration.reading(tmp_path / name, header, DESIGN, code)[0]

    with ThreadPoolExecutor(max_workers=3) as pool:
        first, again, other = pool.map(one, jobs)
    assert len(first.draw) == len(calibration.DRAW_DEVICES)
    assert all(value != 0 for value in first.draw)
    assert first.draw == again.draw
    assert first.current != again.current
    assert other.draw != first.draw


def _fake_run(monkeypatch, stdout):
    def batch(folder, deck, timeout, harmless=None):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "run.out").write_text(stdout)
        return stdout

    monkeypatch.setattr(reference.ngspice, "batch", batch)


def _printed(**changes):
    values = {"iout_ua": 81.3, "ibias_ua": 2.4, "core_a_ua": 4.8, "core_b_ua": 4.8, "q1_ua": 1.9, "q8_ua": 1.9,
              "vbe_v": 0.697, "r1_drop_v": 0.0545, "input_uv": -90.0, "offset_mv": 0.0, "kick_v": 3e-7,
              "inject_na": 1e-4, "supply_ua": 110.0, "start_ua": 0.5, "pair_gm_us": 28.0, "load_gm_us": 8.0,
              "delvto_mca_uv": 1.0, "delvto_mcb_uv": 2.0, "delvto_mi1_uv": 3.0, "delvto_mi2_uv": 4.0}
    values.update(changes)
    return "".join(f"{name} = {value}\n" for name, value in values.items() if value is not None)


def test_the_reader_takes_a_whole_output(monkeypatch, tmp_path):
    _fake_run(monkeypatch, _printed())
    found, values = calibration.reading(tmp_path / "run", HEADER, DESIGN, 8)
    assert found.current == pytest.approx(81.3e-6)
    assert found.draw == (1.0, 2.0, 3.0, 4.0)


@pytest.mark.parametrize("changes", [{"iout_ua": None}, {"iout_ua": "8.13e+01x"}, {"delvto_mi2_uv": None},
                                     {"iout_ua": "nan"}])
def test_a_missing_or_garbled_output_fails(monkeypatch, tmp_path, changes):
    _fake_run(monkeypatch, _printed(**changes))
    with pytest.raises(reference.ReferenceError):
        calibration.reading(tmp_path / "run", HEADER, DESIGN, 8)


def test_a_point_with_the_start_up_on_fails(monkeypatch, tmp_path):
    _fake_run(monkeypatch, _printed(kick_v=0.48))
    with pytest.raises(reference.ReferenceError, match="start-up is on"):
        calibration.reading(tmp_path / "run", HEADER, DESIGN, 8)


def test_an_overflow_left_unfinished_fails(monkeypatch, tmp_path):
    _fake_run(monkeypatch, _printed() + "Error: 5.9e+203, 2 out of range for ^\n")
    with pytest.raises(CalibrationError, match="did not complete"):
        calibration.reading(tmp_path / "run", HEADER, DESIGN, 8)


def test_the_target_is_the_reference_current_over_the_mirror():
    assert DESIGN["ref80u.target_ua"] == calibration.target_current(DESIGN)
    assert DESIGN["ref80u.target_ua"] == pytest.approx(80.0 / reference.mirror_ratio(), abs=1e-3)


# the committed table (make calibration)

RECORD = json.loads(calibration.RECORD.read_text())


def test_the_table_covers_the_short_form_and_the_samples():
    names = set(RECORD["calibrations"])
    assert set(reference.SHORT_FORM[1]) <= names
    assert {f"tt_27_sample_{index}" for index in range(1, calibration.SAMPLES + 1)} <= names
    assert RECORD["target_ua"] == DESIGN["ref80u.target_ua"]
    assert RECORD["faults"] == []


@pytest.mark.parametrize("name", sorted(RECORD["calibrations"]))
def test_each_kept_code_is_the_nearer_read(name):
    row = RECORD["calibrations"][name]
    runs = dict((code, current) for code, current in row["runs"])
    assert 2 <= len(runs) <= 3 and row["runs"][0][0] == 8
    candidates = [row["computed"]] + ([row["neighbour"]] if row["neighbour"] is not None else [])
    assert set(candidates) <= set(runs)
    kept = min(candidates, key=lambda code: abs(runs[code] / row["target_ua"] - 1))
    assert row["code"] == kept
    assert abs(row["error_pct"]) <= 100 * RESIDUAL_LIMIT
    assert row["draws_equal"]


def test_the_trimmed_current_matches_the_hand_equation():
    hand = RECORD["hand"]
    code = str(RECORD["calibrations"]["tt_27"]["code"])
    assert code in hand
    for row in hand.values():
        assert row["simulated_ua"] / row["hand_ua"] == pytest.approx(1, abs=reference.HAND_TOLERANCE)


def test_the_hand_check_catches_a_factor_of_two_and_a_swapped_sense():
    hand = {int(code): 1e-6 * row["hand_ua"] for code, row in RECORD["hand"].items()}
    code = RECORD["calibrations"]["tt_27"]["code"]
    doubled = {key: 2 * value for key, value in hand.items()}
    assert reference.hand_faults(doubled, hand)
    # a swapped trim sense reads code 15 - c where the hand equation takes c
    swapped = {code: reference.hand_current(DESIGN, 15 - code, RECORD["hand"][str(code)]["vbe_v"], 27.0,
                                            reference.unit_resistance(), DESIGN["ref80u.output_units"])}
    assert reference.hand_faults(swapped, {code: hand[code]})
    assert not math.isclose(swapped[code], hand[code], rel_tol=reference.HAND_TOLERANCE)


@pytest.mark.parametrize("above,below,fails", [(0.01, 0.01, False), (-0.01, 2.0, True), (2.0, -0.01, True),
                                               (0.0, 1.0, True)])
def test_the_ends_must_bracket_the_target(above, below, fails):
    rows = {"ss_m40": {"margin_above_pct": above, "margin_below_pct": below}}
    assert bool(calibration.bracket_faults(rows)) == fails


def test_the_committed_ends_bracket_the_target_at_the_extremes():
    assert set(RECORD["bracket"]) == set(calibration.BRACKET_CORNERS)
    for row in RECORD["bracket"].values():
        assert row["samples"] == calibration.SAMPLES
        assert row["margin_above_pct"] > 0 and row["margin_below_pct"] > 0
