"""veegrid.calibrate with a stub ladder: the three-point rule, both switch senses, the clamp, the
draw check and the absorbed one-unit loss of design review R6."""

import math

import pytest

from veegrid.calibrate import (RESIDUAL_LIMIT, START_CODE, CalibrationError, Reading, Trim, calibrate,
                               computed_code, residual_faults)

BASE, SEGMENTS = 36, 4


def stub(trim, a, b, units=None, draw=(1.0,)):
    """A current of the form a / r + b ln(r) / r, r the ladder's resistance against code 8's:
    the PTAT and VBE/R2 branches, with VBE falling by VT ln r as the trim scales the current."""
    units = units or trim.units
    calls = []

    def simulate(code):
        calls.append(code)
        r = units(code) / trim.units(START_CODE)
        return Reading(a / r + b * math.log(r) / r, draw)

    return simulate, calls


def best_of_all(simulate, trim, target):
    return min(range(trim.codes), key=lambda code: abs(simulate(code).current / target - 1))


@pytest.mark.parametrize("sense", [1, -1])
@pytest.mark.parametrize("a", [0.86, 0.92, 0.99, 1.05, 1.12])
def test_three_points_find_the_nearest_code(sense, a):
    trim = Trim(BASE, SEGMENTS, sense)
    # b < 0: the VBE/R2 branch grows faster than 1 / r as the trim lowers r
    simulate, calls = stub(trim, a, -0.04)
    result = calibrate(simulate, trim, 1.0)
    assert result.code == best_of_all(stub(trim, a, -0.04)[0], trim, 1.0)
    assert len(calls) <= 3 and calls[0] == START_CODE
    assert len(set(calls)) == len(calls)
    assert abs(result.error) < RESIDUAL_LIMIT


def test_the_computed_code_follows_the_drawn_ratio():
    trim = Trim(BASE, SEGMENTS)
    # 10 % high at code 8 wants 44 * 1.1 = 48.4 units, code 12
    code, ideal, clamped = computed_code(trim, 8, 1.1, 1.0)
    assert (code, round(ideal, 6), clamped) == (12, 12.4, False)
    # the other sense reaches the same units from the other end
    code, ideal, clamped = computed_code(Trim(BASE, SEGMENTS, -1), 7, 1.1, 1.0)
    assert (code, round(ideal, 6), clamped) == (3, 2.6, False)


def test_the_neighbour_lies_toward_the_residual():
    trim = Trim(BASE, SEGMENTS)
    # a strong VBE term: the computed code leaves the current low, so the neighbour has fewer units
    simulate, calls = stub(trim, 1.1, 0.3)
    calibrate(simulate, trim, 1.0)
    first = simulate(START_CODE).current
    computed = computed_code(trim, START_CODE, first, 1.0)[0]
    assert calls[:2] == [START_CODE, computed]
    below = simulate(computed).current < 1.0
    assert calls[2] == computed + (-1 if below else 1)


def test_a_one_point_rule_misses_where_three_points_do_not():
    """Design review R17: at ss_125 code 8 gives about 0.847 of the target, and the VBE branch
    does not follow 1 / r. The computed code alone is one off; the neighbour puts it right."""
    trim = Trim(BASE, SEGMENTS)
    simulate, _ = stub(trim, 0.847, -0.05)
    first = simulate(START_CODE).current
    computed = computed_code(trim, START_CODE, first, 1.0)[0]
    best = best_of_all(simulate, trim, 1.0)
    result = calibrate(simulate, trim, 1.0)
    assert computed != best
    assert result.code == best


@pytest.mark.parametrize("sense", [1, -1])
def test_clamp_at_both_ends(sense):
    trim = Trim(BASE, SEGMENTS, sense)
    low_end = 0 if sense > 0 else 15
    high_end = 15 if sense > 0 else 0
    # far too low a current wants fewer units than the base gives
    simulate, calls = stub(trim, 0.5, 0.0)
    result = calibrate(simulate, trim, 1.0)
    assert (result.code, result.computed, result.clamped) == (low_end, low_end, True)
    assert len(calls) == 2, "the neighbour past the end is not simulated"
    # far too high a current wants more units than all segments give
    simulate, calls = stub(trim, 1.6, 0.0)
    result = calibrate(simulate, trim, 1.0)
    assert (result.code, result.computed, result.clamped) == (high_end, high_end, True)
    assert len(calls) == 2


def test_just_inside_the_range_is_not_clamped():
    trim = Trim(BASE, SEGMENTS)
    # code 15 holds 51 units: a current that wants 51.4 units rounds to 15 without the clamp
    code, ideal, clamped = computed_code(trim, 8, 51.4 / 44, 1.0)
    assert (code, clamped) == (15, False)
    code, ideal, clamped = computed_code(trim, 8, 51.6 / 44, 1.0)
    assert (code, clamped) == (15, True)


def test_unequal_readings_keep_the_nearer_in_both_orders():
    trim = Trim(BASE, SEGMENTS)
    def make(values):
        def simulate(code):
            return Reading(values.get(code, 1.0))
        return simulate

    # code 8 reads 1.0 at a target of 1.0: the computed code is 8, above target -> neighbour 9
    values = {8: 1.004, 9: 0.999}
    assert calibrate(make(values), trim, 1.0).code == 9
    values = {8: 1.001, 9: 0.996}
    assert calibrate(make(values), trim, 1.0).code == 8


def test_a_tie_keeps_the_computed_code():
    trim = Trim(BASE, SEGMENTS)
    values = {8: 1 + 2 ** -7, 9: 1 - 2 ** -7}
    assert calibrate(lambda code: Reading(values[code]), trim, 1.0).code == 8


def test_runs_of_another_draw_fail():
    trim = Trim(BASE, SEGMENTS)
    draws = iter([(1.0,), (1.0,), (2.0,)])

    def simulate(code):
        return Reading(1.1 - 0.01 * code, next(draws))

    with pytest.raises(CalibrationError, match="another mismatch draw"):
        calibrate(simulate, trim, 1.0)


@pytest.mark.parametrize("bad", [None, float("nan"), float("inf"), 0.0, -1e-6, "81.3"])
def test_a_missing_or_garbled_current_fails(bad):
    trim = Trim(BASE, SEGMENTS)
    with pytest.raises(CalibrationError):
        calibrate(lambda code: Reading(bad), trim, 1.0)


def test_a_simulation_that_returns_nothing_fails():
    with pytest.raises(CalibrationError, match="no reading"):
        calibrate(lambda code: None, Trim(BASE, SEGMENTS), 1.0)


@pytest.mark.parametrize("kwargs", [dict(base=0, segments=4), dict(base=36, segments=0),
                                    dict(base=36, segments=4, sense=0)])
def test_a_garbled_ladder_fails(kwargs):
    with pytest.raises(CalibrationError):
        Trim(**kwargs)


def test_a_code_outside_the_ladder_fails():
    with pytest.raises(CalibrationError, match="outside"):
        Trim(BASE, SEGMENTS).units(16)


def test_residual_just_past_the_limit():
    trim = Trim(BASE, SEGMENTS)
    inside = calibrate(lambda code: Reading(1.0146), trim, 1.0)
    outside = calibrate(lambda code: Reading(1.0148), trim, 1.0)
    below = calibrate(lambda code: Reading(0.9852), trim, 1.0)
    assert residual_faults({"inside": inside}) == []
    assert len(residual_faults({"outside": outside, "below": below})) == 2


def test_one_unit_lost_is_absorbed():
    """Listed case of design review R6: the ladder loses one unit of its 8-unit segment, so code c
    with that segment in equals the intact ladder at c - 1. The routine, which works from the
    drawn ratios, picks the next code and lands where the intact ladder does, so this loss
    escapes the calibration; the trim_segment fault therefore loses the whole segment."""
    trim = Trim(BASE, SEGMENTS)
    for a in (0.85, 0.95, 1.05, 1.12):
        intact, _ = stub(trim, a, -0.04)
        broken, _ = stub(trim, a, -0.04, units=lambda code: trim.units(code) - (1 if code & 8 else 0))
        good = calibrate(intact, trim, 1.0)
        lost = calibrate(broken, trim, 1.0)
        assert abs(lost.error) < RESIDUAL_LIMIT
        assert abs(lost.current - good.current) < 0.03


def test_a_whole_segment_lost_is_caught_somewhere():
    """The fault of design review R6: without the 8-unit segment the codes above 7 repeat codes 0
    to 7, so a current that needs many units can no longer be reached."""
    trim = Trim(BASE, SEGMENTS)
    broken, _ = stub(trim, 1.15, -0.04, units=lambda code: trim.units(code) - (8 if code & 8 else 0))
    assert abs(calibrate(broken, trim, 1.0).error) > 0.02
