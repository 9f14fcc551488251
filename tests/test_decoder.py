import copy

import pytest

from veegrid import build, design
from veegrid.blocks import decoder, tiler
from veegrid.layout.rules import snap

SEGS = tiler.SEGMENTATIONS
GOOD = design.DEFAULT_PATH.read_text()

# the logic cells as gates: input ports and function
GATES = {
    "inverter": (("a",), lambda a: not a),
    "aoi21": (("a1", "a2", "b"), lambda a1, a2, b: not ((a1 and a2) or b)),
}


class Fault(Exception):
    pass


@pytest.fixture(scope="module")
def product():
    return design.load()


@pytest.fixture(scope="module")
def cells(product):
    return {seg: decoder.describe(product, seg) for seg in SEGS}


def drivers(cell):
    found = {}
    for instance in cell.instances:
        if instance.cell not in GATES:
            raise Fault(f"{instance.name} is a {instance.cell}, which is no logic gate")
        found.setdefault(instance.pins["y"], []).append(instance)
    return found


def order(cell):
    """The instances, each after the gates that drive its inputs."""
    driven = drivers(cell)
    inputs = {port.name for port in cell.ports if port.direction == "in"} | {"vddd", "vss"}
    placed, result = set(inputs), []
    pending = list(cell.instances)
    while pending:
        ready = [instance for instance in pending
                 if all(instance.pins[port] in placed for port in GATES[instance.cell][0])]
        if not ready:
            nets = sorted({instance.pins[port] for instance in pending for port in GATES[instance.cell][0]}
                          - placed - set(driven))
            raise Fault(f"{len(pending)} gates wait on undriven nets {' '.join(nets)} or on a loop")
        for instance in ready:
            pending.remove(instance)
            result.append(instance)
        placed |= {instance.pins["y"] for instance in ready}
    return result


def evaluate(steps, levels):
    values = {"vddd": True, "vss": False, **levels}
    for instance in steps:
        ports, function = GATES[instance.cell]
        value = function(*(values[instance.pins[port]] for port in ports))
        net = instance.pins["y"]
        if values.get(net, value) != value:
            raise Fault(f"{instance.name} drives {net} against another gate")
        values[net] = value
    return values


def rule(seg, word, clock):
    """Every output for a data word and a clk level."""
    rows, columns, binary = decoder.split(seg)
    row = word >> (tiler.BITS - rows)
    column = (word >> binary) & ((1 << columns) - 1)
    wanted = {f"row{index}": row > index for index in range((1 << rows) - 1)}
    wanted.update({f"col{index}": column > index for index in range((1 << columns) - 1)})
    wanted.update({f"bit{index}": bool(word >> index & 1) for index in range(binary)})
    wanted.update({net: bool(clock) for net in [f"clk{index}" for index in range(1 << rows)] + ["clkb"]})
    return wanted


def function_faults(cell, seg):
    steps = order(cell)
    faults = []
    for word in range(1 << tiler.BITS):
        clock = word % 2
        levels = {f"d{bit}": bool(word >> bit & 1) for bit in range(tiler.BITS)}
        values = evaluate(steps, {**levels, "clk": bool(clock)})
        for net, wanted in rule(seg, word, clock).items():
            if values[net] != wanted:
                faults.append(f"word {word}: {net} is {int(values[net])}, not {int(wanted)}")
    return faults


def depths(cell):
    """For each net, the gate counts of its paths from each input pin."""
    inputs = [port.name for port in cell.ports if port.direction == "in"]
    found = {net: {net: {0}} for net in inputs}
    for instance in order(cell):
        ports, _ = GATES[instance.cell]
        net = instance.pins["y"]
        paths = found.setdefault(net, {})
        for port in ports:
            for pin, counts in found.get(instance.pins[port], {}).items():
                paths.setdefault(pin, set()).update(count + 1 for count in counts)
    return found


def swapped(cell, first, second):
    """A copy of cell with the drivers of two outputs exchanged."""
    twin = copy.deepcopy(cell)
    for instance in twin.instances:
        net = instance.pins["y"]
        if net in (first, second):
            instance.pins["y"] = second if net == first else first
    return twin


# function of the description

@pytest.mark.parametrize("seg", SEGS)
def test_outputs_follow_their_rule_for_every_word(cells, seg):
    assert function_faults(cells[seg], seg) == []


@pytest.mark.parametrize("seg", SEGS)
@pytest.mark.parametrize("pair", [("row0", "row1"), ("col1", "col2"), ("bit0", "bit1"), ("clk0", "row0")])
def test_swapped_outputs_fail(cells, seg, pair):
    assert function_faults(swapped(cells[seg], *pair), seg)


def test_gate_driving_against_its_twin_fails(cells):
    twin = copy.deepcopy(cells[6])
    gate = next(instance for instance in twin.instances if instance.pins["y"] == "row0")
    gate.pins["a"] = "vss"
    with pytest.raises(Fault, match="against another gate"):
        function_faults(twin, 6)


def test_undriven_gate_input_fails(cells):
    twin = copy.deepcopy(cells[6])
    gate = next(instance for instance in twin.instances if instance.cell == "aoi21")
    gate.pins["a1"] = "floating"
    with pytest.raises(Fault, match="undriven nets floating"):
        order(twin)


def test_unknown_cell_fails(cells):
    twin = copy.deepcopy(cells[6])
    twin.instances[0] = type(twin.instances[0])("odd", "nand2", dict(twin.instances[0].pins))
    with pytest.raises(Fault, match="no logic gate"):
        order(twin)


# depth

@pytest.mark.parametrize("seg", SEGS)
def test_every_data_path_has_the_same_depth(cells, seg):
    found = depths(cells[seg])
    for net in decoder.outputs(seg):
        if net.startswith("clk"):
            continue
        counts = {count for pin, paths in found[net].items() if pin.startswith("d") for count in paths}
        assert counts == {decoder.depth(seg)}, net


@pytest.mark.parametrize("seg", SEGS)
def test_each_output_is_reached_from_the_pins_it_depends_on(cells, seg):
    found = depths(cells[seg])
    rows, columns, binary = decoder.data_bits(seg)
    for net in decoder.outputs(seg):
        pins = set(found[net])
        if net.startswith("row"):
            assert f"d{rows[0]}" in pins and pins <= {f"d{bit}" for bit in rows}
        elif net.startswith("col"):
            assert f"d{columns[0]}" in pins and pins <= {f"d{bit}" for bit in columns}
        elif net.startswith("bit"):
            assert pins == {f"d{net[3:]}"}
        else:
            assert pins == {"clk"}


@pytest.mark.parametrize("seg", SEGS)
def test_clock_reaches_its_lines_through_two_gates(cells, seg):
    found = depths(cells[seg])
    for net in [f"clk{index}" for index in range(1 << decoder.split(seg)[0])] + ["clkb"]:
        assert found[net] == {"clk": {2}}


def test_depth_of_each_segmentation():
    assert [decoder.depth(seg) for seg in SEGS] == [4, 4, 4, 6]


def test_a_path_one_gate_short_fails_the_depth(cells):
    twin = copy.deepcopy(cells[6])
    pad = next(instance for instance in twin.instances if instance.name.startswith("pad_d0"))
    twin.instances.remove(pad)
    for instance in twin.instances:
        for port, net in instance.pins.items():
            if net == pad.pins["y"]:
                instance.pins[port] = pad.pins["a1"]
    counts = depths(twin)["bit0"]["d0"]
    assert counts != {decoder.depth(6)}


# segmentations and sizes

@pytest.mark.parametrize("seg", [3, 8])
def test_segmentation_outside_four_to_seven_is_refused(product, seg):
    with pytest.raises(tiler.TilerError, match=f"got {seg}"):
        decoder.describe(product, seg)
    with pytest.raises(tiler.TilerError, match=f"got {seg}"):
        build.describe(["decoder"], product, seg=seg)


@pytest.mark.parametrize("key", ["line_inverters", "clock_line_inverters", "clock_root_inverters"])
def test_missing_driver_count_is_refused(tmp_path, key):
    path = tmp_path / "dac10.toml"
    start = GOOD.index("[decoder]")
    line = next(line for line in GOOD[start:].splitlines() if line.startswith(key))
    path.write_text(GOOD.replace(line + "\n", "", 1))
    with pytest.raises(design.DesignError, match=f"missing key decoder.{key}"):
        design.load(path)


def test_no_driver_count_of_zero(tmp_path):
    path = tmp_path / "dac10.toml"
    path.write_text(GOOD.replace("line_inverters = 4", "line_inverters = 0", 1))
    with pytest.raises(design.DesignError, match="decoder.line_inverters: must be positive"):
        design.load(path)


# layout

@pytest.fixture(scope="module")
def drawn(product):
    done, _ = build.describe(decoder.PARTS, product)
    layouts = {name: done[name][1] for name in decoder.PARTS}
    return {seg: decoder.layout(product, seg, layouts) for seg in SEGS}


@pytest.mark.parametrize("seg", SEGS)
def test_pins_end_on_their_edges(drawn, seg):
    top = drawn[seg]
    inputs = [f"d{bit}" for bit in range(tiler.BITS)] + ["clk"]
    labels = {text: (layer, box) for text, layer, box, *_ in top.labels}
    assert sorted(labels) == sorted(port.name for port in decoder.ports(seg))
    for text, (layer, box) in labels.items():
        assert layer == "m2"
        if text in inputs:
            assert box.x0 == top.boundary.x0, text
        else:
            assert box.x1 == top.boundary.x1, text
        least = 0.6 if text in ("vddd", "vss") else 0.3
        assert box.height >= least - 1e-9, text


@pytest.mark.parametrize("seg", SEGS)
def test_pins_on_each_edge_stand_apart(drawn, seg):
    top = drawn[seg]
    inputs = {f"d{bit}" for bit in range(tiler.BITS)} | {"clk"}
    for side in (True, False):
        centres = sorted(box.cy for text, _, box, *_ in top.labels if (text in inputs) == side)
        assert min(snap(high - low) for low, high in zip(centres, centres[1:])) >= 0.9


@pytest.mark.parametrize("seg", SEGS)
def test_no_met4_or_met5(drawn, seg):
    assert not {layer for layer, _ in drawn[seg].shapes} & {"via3", "m4", "via4", "m5"}


@pytest.mark.parametrize("seg", SEGS)
def test_origin_at_the_lower_left(drawn, seg):
    box = drawn[seg].boundary
    assert (box.x0, box.y0) == (0, 0)
