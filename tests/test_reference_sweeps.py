"""ref80u's line and temperature benches: the figures, the set-ups, the TC copy and the committed
records."""

import json

import pytest

from veegrid.analysis import reference_sweeps as sweeps
from veegrid.analysis.reference_sweeps import SweepError

HEADER = "* run at tt, 1.8 V, 27 C\n.include /kit/models.spice\n.temp 27\n.param vdd=1.8\n"

KIT_TEXT = """.subckt  sky130_fd_pr__res_xhigh_po r0 r1 sub mult=1
+ w=1 l=1
.param  rbody = 1000
rend1 r0 t1 reshead r = 10
rbody t1 t2 resbody r = {rbody*(1-bp2)}
rend2 t2 r1 reshead r = 10
.model resbody r tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs} tc2 = 2.7e-6 tnom = 25
.model reshead r tc1 = -4.3e-4 tc2 = -1.3e-5 tnom = 25
.ends sky130_fd_pr__res_xhigh_po"""


@pytest.mark.parametrize("points", [[(1, 80.0), (2, 82.0), (3, 81.0)], [(3, 81.0), (2, 82.0), (1, 80.0)],
                                    [(2, 82.0), (1, 80.0), (3, 81.0)]])
def test_spread_finds_the_least_and_greatest_in_any_order(points):
    assert sweeps.spread(points) == (80.0, 82.0, 2.0)


@pytest.mark.parametrize("points", [[], [(1, 80.0)], [(1, 80.0), (2, float("nan"))], [(1, 80.0), (2, -1.0)],
                                    [(1, 80.0), (2, None)], [(1, 80.0), (1, 81.0)]])
def test_a_garbled_sweep_fails(points):
    with pytest.raises(SweepError):
        sweeps.spread(points)


def test_line_regulation_keeps_its_sense_in_either_order():
    rising = [(1.62, 80.0), (1.8, 80.1), (1.98, 80.2)]
    assert sweeps.slope_pct_per_v(rising, 80.1) == pytest.approx(100 * 0.2 / 80.1 / 0.36)
    assert sweeps.slope_pct_per_v(list(reversed(rising)), 80.1) > 0
    falling = [(1.62, 80.2), (1.98, 80.0)]
    assert sweeps.slope_pct_per_v(falling, 80.1) < 0


def test_line_regulation_needs_two_supplies():
    with pytest.raises(SweepError):
        sweeps.slope_pct_per_v([(1.8, 80.0), (1.8, 80.1)], 80.0)


def test_box_coefficient_by_hand():
    # 1 % over 100 K about a mean of 100 is 100 ppm/K
    assert sweeps.box_ppm_per_k([(0, 99.5), (50, 100.0), (100, 100.5)]) == pytest.approx(100.0)


@pytest.mark.parametrize("change,message", [(lambda text: text.replace(".temp 27\n", ""), "single .temp"),
                                            (lambda text: text + ".temp 30\n", "single .temp")])
def test_a_set_up_without_one_temperature_fails(change, message):
    with pytest.raises(SweepError, match=message):
        sweeps.with_temperature(change(HEADER), 125)


def test_the_set_ups_replace_their_line():
    assert ".temp 125\n" in sweeps.with_temperature(HEADER, 125)
    assert ".param vdd=1.62\n" in sweeps.with_supply(HEADER, 1.62)
    with pytest.raises(SweepError, match="vdd"):
        sweeps.with_supply(HEADER.replace(".param vdd=1.8\n", ""), 1.62)


def test_the_tc_copy_scales_the_body_by_the_card():
    copy, card = sweeps.tc_copy(KIT_TEXT)
    assert copy.splitlines()[0].startswith(f".subckt {sweeps.TC_RESISTOR} ")
    assert copy.rstrip().endswith(f".ends {sweeps.TC_RESISTOR}")
    assert card == {"tc1": "-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs", "tc2": "2.7e-6", "tnom": "25"}
    factor = "(1+(-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs)*(temper-25)+(2.7e-6)*(temper-25)**2)"
    assert f"r = {{rbody*{factor}*(1-bp2)}}" in copy
    # the heads keep their own card
    assert "rend1 r0 t1 reshead r = 10" in copy


@pytest.mark.parametrize("change", [lambda text: text.replace(".model resbody", "* resbody"),
                                    lambda text: text.replace("rbody t1 t2 resbody r = {rbody*", "rbody t1 t2 r=1 {")])
def test_a_kit_text_of_another_shape_fails(change):
    with pytest.raises(SweepError):
        sweeps.tc_copy(change(KIT_TEXT))


def test_the_tc_factor_by_hand():
    # tc1 = -2.47e-3 at 2000 ohm/sq: 0.78 at 125 C and 1.172 at -40 C
    tc1 = -1.47e-3 - 5e-7 * sweeps.SHEET_OHM
    assert sweeps.tc_factor(tc1, 2.7e-6, 125) == pytest.approx(0.78)
    assert sweeps.tc_factor(tc1, 2.7e-6, -40) == pytest.approx(1.1719575)


@pytest.mark.parametrize("simulated,fails", [(1.0, False), (1.049, False), (1.051, True), (0.949, True), (2.0, True),
                                             (0.5, True)])
def test_hand_tolerance_just_past_the_limit(simulated, fails):
    rows = {"125": {"simulated_ratio": simulated, "hand_ratio": 1.0}}
    assert bool(sweeps.hand_faults(rows)) == fails


# the committed records (make ref-line, make ref-temp)

LINE = json.loads(sweeps.LINE_RECORD.read_text())
TEMP = json.loads(sweeps.TEMP_RECORD.read_text())
CALIBRATION = json.loads(sweeps.CALIBRATION.read_text())


def test_the_line_record_covers_the_supply_range_at_the_calibrated_code():
    assert LINE["code"] == CALIBRATION["calibrations"][sweeps.CORNER]["code"]
    supplies = [row["vdd_v"] for row in LINE["points"]]
    assert min(supplies) == 1.62 and max(supplies) == 1.98 and 1.8 in supplies
    points = [(row["vdd_v"], row["iout_ua"]) for row in LINE["points"]]
    nominal = dict(points)[1.8]
    assert LINE["span_pct"] == pytest.approx(100 * sweeps.spread(points)[2] / nominal)
    assert LINE["regulation_pct_per_v"] == pytest.approx(sweeps.slope_pct_per_v(points, nominal))


def test_the_line_record_agrees_with_the_calibration_at_the_nominal_supply():
    code = str(LINE["code"])
    runs = dict((str(run_code), current) for run_code, current in CALIBRATION["calibrations"][sweeps.CORNER]["runs"])
    nominal = [row["iout_ua"] for row in LINE["points"] if row["vdd_v"] == 1.8][0]
    assert nominal == pytest.approx(runs[code], rel=1e-4)


def test_the_temperature_record_covers_the_range():
    assert set(TEMP["sweeps"]) == {"untrimmed", "trimmed", "card_tc"}
    for kind, sweep in TEMP["sweeps"].items():
        temperatures = [row["temp_c"] for row in sweep["points"]]
        assert min(temperatures) == -40 and max(temperatures) == 125 and 27 in temperatures
        points = [(row["temp_c"], row["iout_ua"]) for row in sweep["points"]]
        assert sweep["box_ppm_per_k"] == pytest.approx(sweeps.box_ppm_per_k(points))
    assert TEMP["sweeps"]["trimmed"]["code"] == CALIBRATION["calibrations"][sweeps.CORNER]["code"]
    assert TEMP["sweeps"]["untrimmed"]["code"] == 8


def test_the_card_tc_matches_the_hand_factor():
    assert sweeps.hand_faults(TEMP["hand"]) == []
    # the card makes the current rise with temperature, as its resistors fall
    card = {row["temp_c"]: row["iout_ua"] for row in TEMP["sweeps"]["card_tc"]["points"]}
    assert card[125] > card[27] > card[-40]
