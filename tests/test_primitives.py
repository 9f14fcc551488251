from collections import Counter

import pytest

from veegrid import design
from veegrid.blocks import cc_mirror, rings


@pytest.fixture(scope="module")
def product():
    return design.load()


@pytest.mark.parametrize("groups", [{"A": 8, "B": 1, "C": 1}, {"A": 4, "B": 4}, {"A": 3, "B": 2}, {"A": 1}])
def test_centroid_order_puts_every_group_on_the_centre(groups):
    order = cc_mirror.centroid_order(groups)
    assert Counter(order) == Counter(groups)
    centre = (len(order) - 1) / 2
    for name, count in groups.items():
        places = [index for index, item in enumerate(order) if item == name]
        if count % 2 == 0:
            assert sum(places) / count == pytest.approx(centre)
    # mirror symmetric apart from the odd middle units
    assert order[: len(order) // 2 - 1] == list(reversed(order))[: len(order) // 2 - 1]


def test_mirror_holds_eight_diode_units_and_dummies_at_both_ends(product):
    cell = cc_mirror.describe(product)
    names = [device.name for device in cell.devices]
    assert names[0].startswith("MD") and names[-1].startswith("MD")
    diodes = [device for device in cell.devices if device.d == "vb1" and device.g == "vb1"]
    assert len(diodes) == 8
    unit = (product["unit_cell.source_w_um"], product["unit_cell.source_l_um"])
    assert {(device.w, device.l) for device in cell.devices} == {unit}


def test_ring_positions_surround_the_array():
    places = rings.ring_positions(2, 3)
    assert len(places) == 4 * 5 - 2 * 3
    assert len(set(places)) == len(places)
    assert not any(1 <= row <= 2 and 1 <= column <= 3 for row, column in places)


def test_dummy_ring_ties_gates_and_sources_to_vss(product):
    cell, core, top = rings.dummy_ring_cell(product)
    assert len(cell.devices) == 12
    assert all(device.g == "vss" and device.s == "vss" and device.d == "drain" for device in cell.devices)
    assert sorted(label[0] for label in top.labels) == ["drain", "vss"]


def test_guard_ring_is_labelled_on_met1():
    cell, top = rings.guard_ring_cell()
    assert [(label[0], label[1]) for label in top.labels] == [("vss", "m1")]
    assert top.ring is not None
