import json
from pathlib import Path

import pytest

from veegrid import build, design
from veegrid.analysis.coupling import CouplingError, coupling_ff
from veegrid.blocks import bias_route
from veegrid.layout import route

RUN = Path(__file__).resolve().parent.parent / "doc" / "shield_run.json"

# sidewall coupling of met2 in the kit's Magic tech file (defaultsidewall allm2 metal2 50 0.3):
# 50 aF for each um of length, over the space plus 0.3 um
SIDEWALL_AF = 50.0
SIDEWALL_OFFSET_UM = 0.3


@pytest.fixture(scope="module")
def product():
    return design.load()


@pytest.fixture(scope="module")
def run():
    return json.loads(RUN.read_text())


def test_run_used_the_route_now_in_the_sizing_file(product, run):
    assert run["bias_width_um"] == product["bias_route.bias_width_um"]
    assert run["gap_um"] == product["bias_route.gap_um"]
    assert run["side_width_um"] == product["bias_route.side_width_um"]
    assert run["length_um"] == bias_route.STUDY_LENGTH
    assert run["aggressor_space_um"] == pytest.approx(bias_route.aggressor_space(product))


def test_bare_coupling_against_the_hand_estimate(run):
    estimate = SIDEWALL_AF * run["length_um"] / (run["aggressor_space_um"] + SIDEWALL_OFFSET_UM) / 1000
    assert run["bare_ff"] == pytest.approx(estimate, rel=0.2)


def test_shield_removes_the_coupling(run):
    assert run["ratio"] == pytest.approx(run["shielded_ff"] / run["bare_ff"])
    assert run["shielded_ff"] <= 0.01 * run["bare_ff"]


def test_aggressor_stands_a_gap_outside_the_shield(product):
    sizes = route.sizes(product)
    assert bias_route.aggressor_space(product) == pytest.approx(2 * sizes.gap + sizes.side)


# the abutment joins two copies end to end and leaves both open ends on the top side

def test_abutment_joins_two_copies(product):
    done, _ = build.describe(["abut_bias_route"], product)
    cell, drawn = done["abut_bias_route"]
    primitive = done["bias_route"][1]
    assert cell.port_names() == ["vb", "vss"]
    assert [(p.orientation, p.x, p.y) for p in drawn.placements] == [
        ("0", 0, 0), ("h", primitive.boundary.width, 0)]
    assert all(box.y1 == drawn.boundary.y1 for _, _, box, *_ in drawn.labels)


@pytest.mark.parametrize("legs", [(1.0, None), (10.0, 1.0)])
def test_leg_shorter_than_the_route_is_refused(product, legs):
    with pytest.raises(ValueError, match="leaves no straight run"):
        route.outline(legs[0], route.sizes(product), legs[1])


def test_side_wire_that_cannot_hold_a_via2_is_refused():
    with pytest.raises(ValueError, match="cannot hold a via2"):
        route.Sizes(0.3, 0.3, 0.3)


# reading the extracted netlist

NETLIST = "C0 aggressor vb 0.80645f\nC1 aggressor VSUBS 1.03566f\nC2 vb VSUBS 1.03566f\n"


def test_coupling_is_read_in_ff():
    assert coupling_ff(NETLIST, "vb", "aggressor") == pytest.approx(0.80645)
    assert coupling_ff(NETLIST.replace("0.80645f", "806.45a"), "vb", "aggressor") == pytest.approx(0.80645)


def test_nets_without_a_capacitor_between_them_give_zero():
    assert coupling_ff(NETLIST.replace("C0 aggressor vb 0.80645f\n", ""), "vb", "aggressor") == 0


@pytest.mark.parametrize("text, match", [
    (NETLIST.replace("0.80645f", "lots"), "not a number"),
    (NETLIST.replace(" 0.80645f", ""), "without a value"),
    (NETLIST.replace("vb", "vb1"), "no capacitor on net vb"),
    ("", "no capacitor on net vb, aggressor"),
])
def test_garbled_netlist_fails(text, match):
    with pytest.raises(CouplingError, match=match):
        coupling_ff(text, "vb", "aggressor")
