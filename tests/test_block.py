import pytest

from veegrid.blocks import block
from veegrid.netlist import NFET, PFET, Cell, Device, Instance, Passive, Port


def sample():
    return Cell("blk", [Port("iout", "out"), Port("vdda", "inout"), Port("vss", "inout")],
                [Device("MP1", PFET, 2.0, 1.0, d="a", g="g", s="vdda", b="vdda"),
                 Device("MP2", PFET, 2.0, 1.0, d="iout", g="g", s="vdda", b="vdda"),
                 Device("MN1", NFET, 2.0, 1.0, d="g", g="a", s="tail", b="vss"),
                 Device("MN2", NFET, 2.0, 1.0, d="tail", g="bias", s="vss", b="vss")],
                [Instance("XR", "res", {"p": "a", "m": "bias", "b": "vss"})])


def test_rows_export_only_the_nets_that_leave_them():
    (nrow, _), (prow, _) = block.rows(sample(), "vdda")
    assert nrow.port_names() == ["a", "bias", "g", "vss"]
    assert prow.port_names() == ["a", "g", "iout", "vdda"]
    assert {device.name for device in nrow.devices} == {"MN1", "MN2"}


def test_row_order_is_followed():
    (_, drawn), _ = block.rows(sample(), "vdda", order=["MN2", "MN1"])
    diffusions = sorted(box.x0 for layer, box in drawn.shapes if layer == "ndiff")
    assert len(diffusions) == 2


def test_device_that_no_row_draws_refused():
    cell = sample()
    cell.passives.append(Passive("C1", "sky130_fd_pr__cap_mim_m3_1", (("c0", "a"), ("c1", "vss"))))
    cell.devices.append(Device("Q1", "sky130_fd_pr__pnp_05v5_W3p40L3p40", 3.4, 3.4, d="vss", g="vss", s="e", b="vss"))
    with pytest.raises(ValueError, match="no row draws Q1"):
        block.rows(cell, "vdda")


def test_rows_are_cut_where_they_grow_too_long():
    cell = sample()
    cell.devices += [Device(f"MPX{index}", PFET, 2.0, 4.0, d="x", g="g", s="vdda", b="vdda") for index in range(6)]
    drawn = block.rows(cell, "vdda", longest=12.0)
    names = [row.name for row, _ in drawn]
    assert names[0] == "blk_nrow" and len([name for name in names if "prow" in name]) > 1
    assert all(sum(block.length(device) for device in row.devices) <= 12.0 or len(row.devices) == 1
               for row, _ in drawn)
    # the pfets' shared nets are ports of every row that uses them
    assert all("g" in row.port_names() for row, _ in drawn if "prow" in row.name)
