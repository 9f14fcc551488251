import math

import pytest

from veegrid import design
from veegrid.analysis import reference
from veegrid.analysis.reference import ReferenceError


def ramp(target, final_error, entry_us, samples=200, end_us=30.0):
    """A current that rises to target (1 + final_error), crossing 1 % at entry_us after the ramp."""
    times = [index * end_us * 1e-6 / samples for index in range(samples + 1)]
    values = []
    for time in times:
        after = time * 1e6 - 1.0
        values.append(target * (1 + final_error) if after >= entry_us else target * (1 - 0.5 * (1 - after / entry_us)))
    return times, values


def test_settling_just_inside_and_just_past_one_percent():
    times, values = ramp(80e-6, 0.0099, 5.0)
    assert reference.settle_time(times, values, 80e-6) == pytest.approx(5.0, abs=0.2)
    times, values = ramp(80e-6, 0.0101, 5.0)
    assert reference.settle_time(times, values, 80e-6) is None


def test_a_run_that_never_settles_fails():
    with pytest.raises(ReferenceError, match="never came within"):
        reference.worst_settle([4.0, None])


def test_the_longer_settle_time_is_taken_in_either_order():
    assert reference.worst_settle([4.0, 7.5]) == 7.5
    assert reference.worst_settle([7.5, 4.0]) == 7.5


def test_settle_time_just_past_the_limit_is_a_fault():
    assert reference.settle_faults(19.99) == []
    assert reference.settle_faults(20.01)


def test_phase_margin_just_below_its_limit_is_a_fault():
    assert reference.loop_faults({("tt_27", 8): {"pm_deg": 60.1}}) == []
    assert reference.loop_faults({("tt_27", 8): {"pm_deg": 59.9}})
    assert reference.loop_faults({("tt_27", 8): {"pm_deg": None}})


def test_printed_settle_times_read_and_garbled_ones_fail():
    text = "offset_mv = 1.2\nsettle_us = 5.5\noffset_mv = -1.2\nsettle_us = 6.0\n"
    assert reference.read_settle(text) == [(1.2, 5.5), (-1.2, 6.0)]
    with pytest.raises(ReferenceError, match="not one of each"):
        reference.read_settle("offset_mv = 1.2\nsettle_us = 5.5\n")
    with pytest.raises(ReferenceError, match="not one of each sign"):
        reference.read_settle(text.replace("-1.2", "1.3"))
    with pytest.raises(ReferenceError, match="not a number"):
        reference.read_settle(text.replace("5.5", "five"))
    with pytest.raises(ReferenceError, match="two or more samples"):
        reference.settle_time([0.0], [1.0], 1.0)


def test_hand_current_catches_a_factor_of_two_and_a_swapped_trim_sense():
    product = design.load()
    unit = {"r1": 641.0, "r2": 5912.0}
    low = reference.hand_current(product, 0, 0.7, 27, unit, 16.9)
    high = reference.hand_current(product, 15, 0.7, 27, unit, 16.9)
    assert high < low
    hand = {0: low, 15: high}
    assert reference.hand_faults({0: low * 1.01, 15: high * 0.99}, hand) == []
    assert reference.hand_faults({0: 2 * low, 15: high}, hand)
    assert reference.hand_faults({0: high, 15: low}, hand)
    assert math.isclose(low / high, (36 + 15) / 36, rel_tol=0.02)


# the committed record of the reference study (python3 -m veegrid.analysis.reference)

RECORD = __import__("json").loads(reference.RECORD.read_text())


def test_the_committed_study_has_no_fault():
    assert reference.faults(RECORD) == []


def test_the_committed_study_covers_every_corner_and_code():
    corners = reference.SHORT_FORM[1]
    assert {key.split()[0] for key in RECORD["static"]} == set(corners)
    assert len(RECORD["static"]) == 16 * len(corners)
    assert {key for key in RECORD["loop"]} == {f"{corner} {code}" for corner in corners for code in reference.LOOP_CODES}
    assert set(RECORD["trip"]) == set(corners)
    for row in RECORD["trip"].values():
        assert 0 < row["fraction"] < 1


def test_the_start_up_ran_at_the_sizing_files_offset():
    runs = [run for found in RECORD["startup"].values() for run in found]
    assert sorted({run["offset_mv"] for run in runs}) == [-design.load(design.DEFAULT_PATH)["ref80u.offset_3sigma_mv"],
                                                           design.load(design.DEFAULT_PATH)["ref80u.offset_3sigma_mv"]]
    assert abs(RECORD["offset"]["three_sigma_mv"] / runs[0]["offset_mv"] - 1) < 0.01
