import math

import pytest

from veegrid.analysis import mismatch
from veegrid.analysis.mismatch import MismatchError


def test_two_point_hand_value():
    # I = beta / 2 (V - VT)^2 with beta 2e-4 and VT 0.5
    threshold, beta = mismatch.two_point(0.8, 1e-4 * 0.09, 1.0, 1e-4 * 0.25)
    assert threshold == pytest.approx(0.5)
    assert beta == pytest.approx(2e-4)


@pytest.mark.parametrize("low,high", [(0.0, 1e-5), (2e-5, 1e-5), (1e-5, 1e-5)])
def test_two_point_needs_rising_current(low, high):
    with pytest.raises(MismatchError):
        mismatch.two_point(0.8, low, 1.0, high)


def test_fit_through_origin_hand_value():
    slope, error = mismatch.fit_through_origin([(1.0, 2.0, 0.1), (0.5, 1.0, 0.1)])
    assert slope == pytest.approx(2.0)
    assert error == pytest.approx(1 / math.sqrt(100 + 25))


def test_scattered_points_widen_the_error():
    tight = mismatch.fit_through_origin([(1.0, 2.0, 0.1), (0.5, 1.0, 0.1), (0.25, 0.5, 0.1)])[1]
    loose = mismatch.fit_through_origin([(1.0, 2.5, 0.1), (0.5, 0.8, 0.1), (0.25, 0.5, 0.1)])[1]
    assert loose > 2 * tight


def test_fit_needs_two_points_and_positive_errors():
    with pytest.raises(MismatchError):
        mismatch.fit_through_origin([(1.0, 2.0, 0.1)])
    with pytest.raises(MismatchError):
        mismatch.fit_through_origin([(1.0, 2.0, 0.0), (0.5, 1.0, 0.1)])


def test_parse_vectors():
    assert mismatch.parse_vectors("cell = 9.9e-06\n", ["cell"]) == {"cell": 9.9e-06}


@pytest.mark.parametrize("text", ["", "cell = 1\ncell = 2\n", "cell = abc\n", "cell = nan\n"])
def test_parse_vectors_refuses_missing_repeated_or_garbled(text):
    with pytest.raises(MismatchError):
        mismatch.parse_vectors(text, ["cell"])


def test_failing_run_is_an_error(tmp_path):
    deck = "* broken\nR1 a 0\n.control\nop\nprint v(a)\n.endc\n.end\n"
    with pytest.raises(MismatchError):
        mismatch.run_deck(tmp_path / "run", deck, 1, ["value"])


def test_missing_netlist_is_an_error(tmp_path):
    with pytest.raises(MismatchError, match="not found"):
        mismatch.unit_spread(tmp_path / "absent.spice", 0.8, 1.45, 1.2885, 2, tmp_path, 1)
