import pytest

from veegrid.netlist import NFET, PFET, Cell, Device, Instance, Port
from veegrid.schematic.xschem import BANNER, netlist, write_schematic, write_symbol


def nfet_pair():
    return Cell(
        "nfet_pair",
        [Port("a", "out"), Port("b", "out"), Port("g", "in"), Port("vss", "inout")],
        devices=[
            Device("M1", NFET, 1.0, 0.15, d="a", g="g", s="vss", b="vss"),
            Device("M2", NFET, 2.5, 0.5, d="b", g="g", s="vss", b="vss"),
        ],
    )


def pair_chain():
    ports = [Port("g", "in"), Port("y1", "out"), Port("y2", "out"), Port("y3", "out"), Port("vss", "inout")]
    return Cell(
        "pair_chain",
        ports,
        instances=[
            Instance("1", "nfet_pair", {"a": "mid", "b": "y1", "g": "g", "vss": "vss"}),
            Instance("2", "nfet_pair", {"a": "y2", "b": "y3", "g": "mid", "vss": "vss"}),
        ],
    )


def write(cells, folder):
    for cell in cells:
        write_symbol(cell, folder)
        write_schematic(cell, folder)


def subcircuits(text):
    cells = {}
    current = None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            assert words[1] not in cells, f"{words[1]} defined twice"
            current = cells[words[1]] = {"ports": words[2:], "cards": {}}
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            current["cards"][words[0]] = words[1:]
    return cells


def parameters(words):
    return dict(word.split("=", 1) for word in words if "=" in word)


def test_flat_cell_netlist(tmp_path):
    write([nfet_pair()], tmp_path)
    out = netlist("nfet_pair", tmp_path, tmp_path / "lvs" / "nfet_pair.spice")
    cells = subcircuits(out.read_text())

    assert list(cells) == ["nfet_pair"]
    assert cells["nfet_pair"]["ports"] == ["a", "b", "g", "vss"]

    cards = cells["nfet_pair"]["cards"]
    assert sorted(cards) == ["XM1", "XM2"]
    expected = {
        "XM1": (["a", "g", "vss", "vss"], 1.0, 0.15),
        "XM2": (["b", "g", "vss", "vss"], 2.5, 0.5),
    }
    for name, (nets, width, length) in expected.items():
        words = cards[name]
        assert words[:5] == nets + [NFET]
        values = parameters(words[5:])
        assert sorted(values) == ["L", "W", "m", "nf"]
        assert float(values["W"]) == width
        assert float(values["L"]) == length
        assert values["nf"] == "1"
        assert values["m"] == "1"


def test_hierarchical_netlist(tmp_path):
    write([nfet_pair(), pair_chain()], tmp_path)
    out = netlist("pair_chain", tmp_path, tmp_path / "pair_chain.spice")
    cells = subcircuits(out.read_text())

    assert sorted(cells) == ["nfet_pair", "pair_chain"]
    assert cells["pair_chain"]["ports"] == ["g", "y1", "y2", "y3", "vss"]
    assert cells["pair_chain"]["cards"] == {
        "X1": ["mid", "y1", "g", "vss", "nfet_pair"],
        "X2": ["y2", "y3", "mid", "vss", "nfet_pair"],
    }
    assert cells["nfet_pair"]["ports"] == ["a", "b", "g", "vss"]
    assert sorted(cells["nfet_pair"]["cards"]) == ["XM1", "XM2"]


def placed_at(path):
    return {line.split("name=")[1].rstrip("}"): tuple(line.split()[2:4])
            for line in path.read_text().splitlines() if line.startswith("C {nfet_pair.sym}")}


def test_placed_instances_stand_where_the_description_puts_them(tmp_path):
    chain = pair_chain()
    write([nfet_pair(), chain], tmp_path)
    apart = placed_at(tmp_path / "pair_chain.sch")
    assert apart["X1"][1] == apart["X2"][1] and apart["X1"][0] != apart["X2"][0]
    chain.places = [(0, 1), (0, 0)]
    write([chain], tmp_path)
    stacked = placed_at(tmp_path / "pair_chain.sch")
    assert stacked["X1"][0] == stacked["X2"][0] and float(stacked["X1"][1]) > float(stacked["X2"][1])


def test_places_that_miss_an_instance_are_refused(tmp_path):
    chain = pair_chain()
    chain.places = [(0, 0)]
    write_symbol(nfet_pair(), tmp_path)
    with pytest.raises(ValueError, match="1 schematic places for 2 instances"):
        write_schematic(chain, tmp_path)


def test_symbol_pins_follow_port_order(tmp_path):
    cell = nfet_pair()
    text = write_symbol(cell, tmp_path).read_text()
    pins = [line.split("{")[1].rstrip("}") for line in text.splitlines() if line.startswith("B 5 ")]

    assert pins == [f"name={port.name} dir={port.direction}" for port in cell.ports]
    assert "type=subcircuit" in text
    assert 'format="@name @pinlist @symname"' in text
    assert 'template="name=x1"' in text


def test_schematic_starts_with_banner(tmp_path):
    lines = write_schematic(nfet_pair(), tmp_path).read_text().splitlines()

    assert lines[0].startswith("v {xschem version=")
    assert lines[1].startswith(f"T {{{BANNER}}} ")


def test_output_is_deterministic(tmp_path):
    cells = [nfet_pair(), pair_chain()]
    names = [f"{cell.name}.{kind}" for cell in cells for kind in ("sym", "sch")]
    write(cells, tmp_path / "first")
    first = {name: (tmp_path / "first" / name).read_bytes() for name in names}

    write(cells, tmp_path / "first")
    write(cells, tmp_path / "second")
    for name in names:
        assert (tmp_path / "first" / name).read_bytes() == first[name]
        assert (tmp_path / "second" / name).read_bytes() == first[name]

    once = netlist("pair_chain", tmp_path / "first", tmp_path / "once.spice").read_bytes()
    twice = netlist("pair_chain", tmp_path / "first", tmp_path / "twice.spice").read_bytes()
    assert once == twice


def test_netlist_with_empty_home(tmp_path, monkeypatch):
    home = tmp_path / "home"
    home.mkdir()
    monkeypatch.setenv("HOME", str(home))
    write([nfet_pair()], tmp_path / "cells")

    out = netlist("nfet_pair", tmp_path / "cells", tmp_path / "nfet_pair.spice")

    assert (home / ".xschem").is_dir()
    assert "nfet_pair" in subcircuits(out.read_text())


def test_missing_schematic_raises(tmp_path):
    with pytest.raises(RuntimeError, match="no_such_cell"):
        netlist("no_such_cell", tmp_path, tmp_path / "no_such_cell.spice")
    assert not (tmp_path / "no_such_cell.spice").exists()


def test_missing_subcell_schematic_raises(tmp_path):
    # xschem exits 0 here and writes an empty subcircuit, so only its message gives it away
    write_symbol(nfet_pair(), tmp_path)
    write([pair_chain()], tmp_path)

    with pytest.raises(RuntimeError, match="unable to open"):
        netlist("pair_chain", tmp_path, tmp_path / "pair_chain.spice")


def test_missing_subcell_symbol_is_refused(tmp_path):
    with pytest.raises(FileNotFoundError, match="nfet_pair.sym"):
        write_schematic(pair_chain(), tmp_path)


def test_floating_gate_raises(tmp_path):
    cell = Cell(
        "floating_gate",
        [Port("a", "out"), Port("vss", "inout")],
        devices=[Device("M1", NFET, 1.0, 0.15, d="a", g="open", s="vss", b="vss")],
    )
    write([cell], tmp_path)

    with pytest.raises(RuntimeError, match="undriven node: open"):
        netlist("floating_gate", tmp_path, tmp_path / "floating_gate.spice")


@pytest.mark.parametrize("width", [0.0, -1.0])
def test_device_without_width_is_refused(width):
    with pytest.raises(ValueError):
        Device("M1", NFET, width, 0.15, d="a", g="g", s="vss", b="vss")


# drawing

def cascode_pair():
    ports = [Port("outp", "out"), Port("outn", "out"), Port("inp", "in"), Port("inn", "in"),
             Port("vb", "in"), Port("vdd", "inout"), Port("vss", "inout")]
    return Cell("cascode_pair", ports, devices=[
        Device("M1", NFET, 1.0, 1.0, d="tail", g="vb", s="vss", b="vss"),
        Device("M2", NFET, 1.0, 0.15, d="outp", g="inp", s="tail", b="vss"),
        Device("M3", NFET, 1.0, 0.15, d="outn", g="inn", s="tail", b="vss"),
    ])


def components(text, symbol):
    found = []
    for line in text.splitlines():
        if line.startswith(f"C {{{symbol}}}"):
            words = line.split()
            found.append((float(words[2]), float(words[3]), line))
    return found


def test_stack_is_wired_with_the_pair_over_its_tail(tmp_path):
    text = write_schematic(cascode_pair(), tmp_path).read_text()
    devices = {line.split("name=")[1].split()[0]: (x, y)
               for x, y, line in components(text, "sky130_fd_pr/nfet3_01v8.sym")}
    assert devices["M2"][1] == devices["M3"][1] < devices["M1"][1]
    assert devices["M2"][0] + devices["M3"][0] == 2 * devices["M1"][0]

    # tail is wired, and named on its wire only
    wires = [line for line in text.splitlines() if line.startswith("N ") and line.endswith("{lab=tail}")]
    assert len(wires) >= 4
    assert [line.split("lab=")[1] for _, _, line in components(text, "lab_wire.sym")] == ["tail}"]
    pin_labels = sorted(line.split("lab=")[1].rstrip("}") for _, _, line in components(text, "lab_pin.sym"))
    assert pin_labels == ["inn", "inp", "outn", "outp", "vb", "vss"]


def test_stack_netlists_as_described(tmp_path):
    cell = cascode_pair()
    write([cell], tmp_path)
    cards = subcircuits(netlist(cell.name, tmp_path, tmp_path / "out.spice").read_text())[cell.name]["cards"]
    for device in cell.devices:
        assert cards[f"X{device.name}"][:5] == [device.d, device.g, device.s, device.b, NFET]


def test_symbol_puts_inputs_left_outputs_right_and_supplies_top_and_bottom(tmp_path):
    text = write_symbol(cascode_pair(), tmp_path).read_text()
    pins = {}
    for line in text.splitlines():
        if line.startswith("B 5 "):
            x0, y0, x1, y1 = (float(word) for word in line.split()[2:6])
            pins[line.split("name=")[1].split()[0]] = ((x0 + x1) / 2, (y0 + y1) / 2)
    assert all(pins[name][0] < 0 for name in ("inp", "inn", "vb"))
    assert all(pins[name][0] > 0 for name in ("outp", "outn"))
    assert pins["vdd"][1] < min(y for name, (_, y) in pins.items() if name not in ("vdd", "vss"))
    assert pins["vss"][1] > max(y for name, (_, y) in pins.items() if name not in ("vdd", "vss"))


def test_wires_of_two_nets_that_touch_are_refused():
    from veegrid.schematic.xschem import _Sheet
    sheet = _Sheet()
    sheet.wire((0, 0), (0, 100), "a")
    sheet.wire((0, 100), (50, 100), "a")
    with pytest.raises(ValueError, match="would touch a wire of a"):
        sheet.wire((0, 50), (40, 50), "b")
    sheet.pins.append(("c", (200, 0)))
    with pytest.raises(ValueError, match="would touch a pin of c"):
        sheet.wire((100, 0), (300, 0), "b")
    sheet.wire((100, 10), (300, 10), "b")


def test_kit_symbol_with_other_pins_is_refused(monkeypatch):
    from veegrid.schematic import xschem
    monkeypatch.setattr(xschem, "read_pins", lambda path: {"D": (20.0, -40.0), "G": (-20.0, 0.0), "S": (20.0, 30.0)})
    with pytest.raises(ValueError, match="the stacks are drawn for"):
        xschem._device_symbol(NFET)


def test_abutment_instances_are_named_by_orientation():
    from veegrid.blocks import abut
    names = [instance.name for instance in abut.describe(nfet_pair()).instances]
    assert names == ["nfet_pair_r0", "nfet_pair_mirror_x", "nfet_pair_mirror_y", "nfet_pair_r180"]


def resistor_and_capacitor():
    from veegrid.netlist import Passive
    return Cell("rc", [Port("a", "inout"), Port("b", "inout"), Port("vss", "inout")], passives=[
        Passive("R1", "sky130_fd_pr__res_xhigh_po_0p69", (("M", "b"), ("P", "a"), ("B", "vss")), (("L", 20),)),
        Passive("C1", "sky130_fd_pr__cap_mim_m3_1", (("c0", "a"), ("c1", "vss")), (("W", 10), ("L", 10))),
    ])


def test_passives_netlist_as_described(tmp_path):
    cell = resistor_and_capacitor()
    write([cell], tmp_path)
    cards = subcircuits(netlist("rc", tmp_path, tmp_path / "rc.spice").read_text())["rc"]["cards"]
    assert cards["XR1"][:4] == ["b", "a", "vss", "sky130_fd_pr__res_xhigh_po_0p69"]
    assert cards["XC1"][:3] == ["a", "vss", "sky130_fd_pr__cap_mim_m3_1"]
    assert parameters(cards["XC1"])["W"] == "10"


def test_passive_pins_out_of_the_symbol_order_are_refused(tmp_path):
    from veegrid.netlist import Passive
    cell = Cell("r", [Port("a", "inout"), Port("vss", "inout")], passives=[
        Passive("R1", "sky130_fd_pr__res_xhigh_po_0p69", (("P", "a"), ("M", "vss"), ("B", "vss")), (("L", 20),))])
    with pytest.raises(ValueError, match="in its order"):
        write_schematic(cell, tmp_path)


def bypassed_chain():
    from veegrid.netlist import Passive
    size = (("W", 2.85), ("L", 0.83))
    ports = [Port("top", "inout"), Port("bottom", "inout"), Port("g", "in"), Port("vss", "inout")]
    return Cell("chain", ports, devices=[Device("M0", NFET, 10, 0.15, d="mid", g="g", s="bottom", b="vss")], passives=[
        Passive("R0", "sky130_fd_pr__res_xhigh_po", (("M", "mid"), ("P", "top"), ("B", "vss")), size),
        Passive("R1", "sky130_fd_pr__res_xhigh_po", (("M", "low"), ("P", "mid"), ("B", "vss")), size),
        Passive("R2", "sky130_fd_pr__res_xhigh_po", (("M", "bottom"), ("P", "low"), ("B", "vss")), size),
        Passive("RD", "sky130_fd_pr__res_xhigh_po", (("M", "vss"), ("P", "vss"), ("B", "vss")), size),
    ])


def test_resistors_in_series_are_drawn_as_a_wired_chain_with_the_bypass_beside(tmp_path):
    text = write_schematic(bypassed_chain(), tmp_path).read_text()
    places = {line.split("name=")[1].split()[0]: (x, y)
              for x, y, line in components(text, "sky130_fd_pr/res_xhigh_po.sym")}
    assert places["R0"][0] == places["R1"][0] == places["R2"][0]
    assert places["R0"][1] < places["R1"][1] < places["R2"][1]
    (switch,) = components(text, "sky130_fd_pr/nfet3_01v8.sym")
    assert switch[0] > places["R0"][0] and places["R1"][1] <= switch[1] <= places["R2"][1]

    # inner nets are named on their wires; mid and bottom reach the switch by wire
    assert [line.split("lab=")[1] for _, _, line in components(text, "lab_wire.sym")] == ["mid}", "low}"]
    wires = [line for line in text.splitlines() if line.startswith("N ")]
    for net in ("mid", "low", "bottom", "vss"):
        assert any(line.endswith(f"{{lab={net}}}") for line in wires), net


def test_bypassed_chain_netlists_as_described(tmp_path):
    cell = bypassed_chain()
    write([cell], tmp_path)
    cards = subcircuits(netlist(cell.name, tmp_path, tmp_path / "chain.spice").read_text())["chain"]["cards"]
    assert cards["XM0"][:5] == ["mid", "g", "bottom", "vss", NFET]
    assert cards["XR0"][:3] == ["mid", "top", "vss"]
    assert cards["XR1"][:3] == ["low", "mid", "vss"]
    assert cards["XR2"][:3] == ["bottom", "low", "vss"]
    assert cards["XRD"][:3] == ["vss", "vss", "vss"]


# logic gates: pull-up network over pull-down network

def cmos_nand2():
    ports = [Port("a", "in"), Port("b", "in"), Port("y", "out"), Port("vddd", "inout"), Port("vss", "inout")]
    return Cell("cmos_nand2", ports, devices=[
        Device("MN1", NFET, 0.84, 0.15, d="y", g="a", s="mid", b="vss"),
        Device("MN2", NFET, 0.84, 0.15, d="mid", g="b", s="vss", b="vss"),
        Device("MP1", PFET, 0.84, 0.15, d="y", g="a", s="vddd", b="vddd"),
        Device("MP2", PFET, 0.84, 0.15, d="y", g="b", s="vddd", b="vddd"),
    ])


def cmos_inverter():
    ports = [Port("a", "in"), Port("y", "out"), Port("vddd", "inout"), Port("vss", "inout")]
    return Cell("cmos_inverter", ports, devices=[
        Device("MN1", NFET, 0.42, 0.15, d="y", g="a", s="vss", b="vss"),
        Device("MP1", PFET, 0.84, 0.15, d="y", g="a", s="vddd", b="vddd"),
    ])


def wires_of(text, net):
    found = []
    for line in text.splitlines():
        if line.startswith("N ") and line.endswith(f"{{lab={net}}}"):
            x1, y1, x2, y2 = (float(word) for word in line.split()[1:5])
            found.append(((x1, y1), (x2, y2)))
    return found


def labels_of(text, symbol):
    return sorted(line.split("lab=")[1].rstrip("}") for _, _, line in components(text, symbol))


def test_pull_up_sits_over_pull_down_between_the_rails(tmp_path):
    text = write_schematic(cmos_nand2(), tmp_path).read_text()
    places = {}
    for symbol in ("sky130_fd_pr/nfet3_01v8.sym", "sky130_fd_pr/pfet3_01v8.sym"):
        for x, y, line in components(text, symbol):
            places[line.split("name=")[1].split()[0]] = (x, y)
    assert max(places["MP1"][1], places["MP2"][1]) < places["MN1"][1] < places["MN2"][1]

    # vddd wired above every device, vss below, and the output between the networks
    assert max(y for wire in wires_of(text, "vddd") for _, y in wire) <= places["MP1"][1] - 30
    assert min(y for wire in wires_of(text, "vss") for _, y in wire) >= places["MN2"][1] + 30
    output = [y for (_, y1), (_, y2) in wires_of(text, "y") for y in (y1, y2) if y1 == y2]
    assert places["MP1"][1] + 30 < output[0] < places["MN1"][1] - 30


def test_logic_gate_labels_only_ports_and_names_its_inner_net(tmp_path):
    text = write_schematic(cmos_nand2(), tmp_path).read_text()
    assert labels_of(text, "lab_wire.sym") == ["mid"]
    assert set(labels_of(text, "lab_pin.sym")) == {"a", "b", "y", "vddd", "vss"}


def test_inverter_input_is_one_wired_net_with_one_label(tmp_path):
    text = write_schematic(cmos_inverter(), tmp_path).read_text()
    assert labels_of(text, "lab_pin.sym") == ["a", "vddd", "vss", "y"]
    gates = [(x - 20, y) for symbol in ("nfet3_01v8", "pfet3_01v8")
             for x, y, _ in components(text, f"sky130_fd_pr/{symbol}.sym")]
    ends = {point for wire in wires_of(text, "a") for point in wire}
    assert all(gate in ends for gate in gates)


def test_logic_gate_netlists_as_described(tmp_path):
    cell = cmos_nand2()
    write([cell], tmp_path)
    cards = subcircuits(netlist(cell.name, tmp_path, tmp_path / "out.spice").read_text())[cell.name]["cards"]
    for device in cell.devices:
        assert cards[f"X{device.name}"][:5] == [device.d, device.g, device.s, device.b, device.model]


def test_pass_devices_stand_apart_from_the_gates_they_join():
    from veegrid import design
    from veegrid.blocks import logic
    from veegrid.schematic.xschem import _cmos_stacks
    cell = logic.describe("latch", design.load())
    stacks = {tuple(sorted(cell.devices[index].name for index in members)): gate
              for members, gate in _cmos_stacks(cell.devices)}
    assert stacks == {("MN0", "MP0"): True, ("MN3", "MP3"): True, ("MN4", "MP4"): True,
                      ("MN1",): False, ("MN2",): False}


def test_kit_pfet_symbol_with_nfet_pins_is_refused(monkeypatch):
    from veegrid.schematic import xschem
    monkeypatch.setattr(xschem, "read_pins", lambda path: dict(xschem.DEVICE_PINS))
    with pytest.raises(ValueError, match="the stacks are drawn for"):
        xschem._device_symbol(PFET)
