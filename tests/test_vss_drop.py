from pathlib import Path

import pytest

from veegrid.analysis import vss_drop
from veegrid.analysis.figures import FigureError
from veegrid.analysis.gradient import owner_counts
from veegrid.blocks import cs_array

CASES = Path(__file__).resolve().parent / "cases" / "vss_drop"
QUADRATIC_LSB = 0.176
OVERDRIVE = 0.25


def test_header_stops_at_the_projects_own_files():
    header = vss_drop.model_header(CASES / "header.sp")
    assert header[0] == ".param mismatch_factor=1"
    assert header[-1] == ".param vdd=1.8"
    assert not any("design_params" in line for line in header)


@pytest.mark.parametrize("name, match", [("no_temp.sp", "does not start with signoff's model header"),
                                         ("absent.sp", "no signoff deck")])
def test_missing_or_garbled_header_fails(name, match):
    with pytest.raises(FigureError, match=match):
        vss_drop.model_header(CASES / name)


def array_devices(seg=6):
    """Device nodes as the extraction writes them: a piece of each net a terminal."""
    found = []
    for owner, count in owner_counts(10, seg).items():
        net = cs_array.net_of(owner)
        found += [(f"{net}__t{index}", f"vb1__t{index}", f"vss__s{owner}{index}", f"vss__b{index}")
                  for index in range(count)]
    found += [(f"vss__d{index}", f"vss__g{index}", f"vss__e{index}", "vss") for index in range(132)]
    return found


def test_units_and_dummies_are_told_apart():
    units, dummies = vss_drop.sort_devices(array_devices(), 6)
    assert len(units) == 1024 and len(dummies) == 132


def test_a_unit_off_vb1_fails():
    found = array_devices()
    found[0] = (found[0][0], "vss__g", *found[0][2:])
    with pytest.raises(FigureError, match="units are not on vb1 and vss"):
        vss_drop.sort_devices(found, 6)


def test_a_unit_moved_to_another_owner_fails():
    found = array_devices()
    found[0] = ("k2__x", *found[0][1:])
    with pytest.raises(FigureError, match="do not hold the owners of SEG 6"):
        vss_drop.sort_devices(found, 6)


def test_a_device_with_three_nodes_fails():
    text = ".subckt cs_array a vss\nX1 a vb1 vss sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n"
    with pytest.raises(FigureError, match="X1 has 3 nodes, not 4"):
        vss_drop.devices(text)


def limit_spread(lsb=vss_drop.INL_LIMIT_LSB):
    """The drop in volts whose hand INL is lsb."""
    return lsb / QUADRATIC_LSB * vss_drop.QUADRATIC * OVERDRIVE / 2


def test_hand_inl_scales_the_quadratic_term():
    # 125 uV at a 0.25 V overdrive is a 0.1 % loss, a tenth of the 1 % quadratic term
    assert vss_drop.hand_inl(125e-6, OVERDRIVE, QUADRATIC_LSB) == pytest.approx(0.0176)


@pytest.mark.parametrize("feed", vss_drop.FEEDS)
@pytest.mark.parametrize("factor, fails", [(0.999, False), (1.001, True)])
def test_drop_just_past_the_limit_is_a_fault_of_the_mesh(feed, factor, fails):
    figures = {name: {"hand_inl_lsb": 0.0} for name in vss_drop.FEEDS}
    figures[feed]["hand_inl_lsb"] = vss_drop.hand_inl(limit_spread() * factor, OVERDRIVE, QUADRATIC_LSB)
    fault = vss_drop.judge(figures)
    assert (fault is not None) == fails
    if fails:
        assert fault.startswith(f"fed at the {feed}") and fault.endswith("mend the mesh")


def test_equal_owner_currents_add_no_inl():
    currents = {cs_array.net_of(owner): count * 1e-5 for owner, count in owner_counts(10, 6).items()}
    assert vss_drop.owner_inl(currents, 6)[0] == pytest.approx(0, abs=1e-9)


def test_owner_currents_that_fall_fail():
    currents = {cs_array.net_of(owner): -count * 1e-5 for owner, count in owner_counts(10, 6).items()}
    with pytest.raises(FigureError, match="does not rise"):
        vss_drop.owner_inl(currents, 6)


def test_missing_netlist_fails(tmp_path):
    assert vss_drop.main(["--netlist", str(tmp_path / "cs_array.spice"), "--header", str(CASES / "header.sp")]) == 1
