import random

import klayout.db as db
import pytest

from veegrid import design
from veegrid.checks.structure import PLATE_REACH, SIDE_GAP, check, main
from veegrid.layout import route
from veegrid.layout.tcl import Layout

from test_structure import input_error

LAYER = {"met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
         "met4": (71, 20)}
LABEL = {"met2": ((69, 5), (69, 16)), "met3": ((70, 5), (70, 16))}

# a straight route up the y axis, in nm: the bias wire from -150 to 150, side wires 340 wide
LENGTH, WIRE, SIDE = 10000, 150, 340
GAP = 300
STEP = 5


class Route:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("top")

    def paint(self, name, box):
        self.top.shapes(self.layout.layer(*LAYER[name])).insert(box)

    def cut(self, name, y=LENGTH // 2):
        """A slot of one grid step across every shape of the layer."""
        index = self.layout.layer(*LAYER[name])
        region = db.Region(self.top.shapes(index)) - db.Region(db.Box(-5000, y, 5000, y + STEP))
        self.top.shapes(index).clear()
        self.top.shapes(index).insert(region)

    def label(self, text, name, box):
        text_layer, pin_layer = LABEL[name]
        self.top.shapes(self.layout.layer(*text_layer)).insert(db.Text(text, db.Trans(box.center().x, box.center().y)))
        self.top.shapes(self.layout.layer(*pin_layer)).insert(box)

    def write(self, path):
        self.layout.write(str(path))


def write_route(path, gaps=(GAP, GAP), reach=None, side_layer="met2", plate_layers=("met1", "met3"),
                cut=None, vias=True, ground="vss", bridge=False, past=0):
    """The bias wire, a side wire each side at gaps[0] (left) and gaps[1] (right), met1 and met3 out
    to reach past the wire's edges (default: flush with the side wires), and vias tying them."""
    drawing = Route()
    drawing.paint("met2", db.Box(-WIRE, 0, WIRE, LENGTH + past))
    sides = []
    for sign, gap in zip((-1, 1), gaps):
        if gap is None:
            continue
        inner, outer = WIRE + gap, WIRE + gap + SIDE
        box = db.Box(min(sign * inner, sign * outer), 0, max(sign * inner, sign * outer), LENGTH)
        drawing.paint(side_layer, box)
        sides.append(box)
    left = WIRE + (reach if reach is not None else (gaps[0] or 0) + SIDE)
    right = WIRE + (reach if reach is not None else (gaps[1] or 0) + SIDE)
    if gaps[0] is None and reach is None:
        left = WIRE
    for name in plate_layers:
        drawing.paint(name, db.Box(-left, 0, right, LENGTH))
    if vias:
        for box in sides:
            for y in range(500, LENGTH - 700, 1000):
                drawing.paint("via", db.Box(box.center().x - 75, y, box.center().x + 75, y + 150))
                drawing.paint("via2", db.Box(box.center().x - 100, y + 400, box.center().x + 100, y + 600))
    if bridge:
        drawing.paint("met2", db.Box(WIRE, 3000, WIRE + GAP, 3300))
    for name in ([] if cut is None else [cut]):
        drawing.cut(name)
    drawing.label("vb", "met2", db.Box(-WIRE, LENGTH + past - 300, WIRE, LENGTH + past))
    corner = db.Box(-left, LENGTH - 300, -left + 300, LENGTH)
    drawing.paint("met3", corner)
    drawing.label(ground, "met3", corner)
    drawing.write(path)


def write_config(path, text='[[shield]]\ncell = "top"\nnet = "vb"\nground = "vss"\n'):
    path.write_text(text)
    return path


def run(tmp_path, **options):
    write_route(tmp_path / "top.gds", **options)
    return check(write_config(tmp_path / "structure.toml"), tmp_path)


def fails_with(tmp_path, reason, kind="missing", **options):
    results = run(tmp_path, **options)
    assert results and all(cell == "top" and not ok for cell, ok, _ in results)
    messages = [message for _, _, message in results]
    assert any(message.startswith(f"bias shield {kind}: top: ") and reason in message for message in messages), messages


OK = [("top", True, "ok: top: vb shielded by vss on met1, met2 and met3")]


# clean shields

def test_clean_shield_passes(tmp_path):
    assert run(tmp_path) == OK


def drawn(layout, path):
    """The veegrid layout as GDS, each contact square as its two metals and the cut."""
    cuts = {"m2c": ("met1", "via", "met2"), "m3c": ("met2", "via2", "met3")}
    metals = {"m1": "met1", "m2": "met2", "m3": "met3"}
    drawing = Route()
    for name, box in layout.shapes:
        shape = db.Box(round(box.x0 * 1000), round(box.y0 * 1000), round(box.x1 * 1000), round(box.y1 * 1000))
        for layer in cuts[name] if name in cuts else [metals[name]]:
            drawing.paint(layer, shape if layer.startswith("met") else shape.enlarged(-40, -40))
    for text, name, box, *_ in layout.labels:
        drawing.label(text, metals[name], db.Box(round(box.x0 * 1000), round(box.y0 * 1000),
                                                   round(box.x1 * 1000), round(box.y1 * 1000)))
    drawing.write(path)


@pytest.mark.parametrize("turn", [None, 6.0])
def test_drawn_route_passes(tmp_path, turn):
    from veegrid.blocks.bias_route import end_labels
    sizes = route.sizes(design.load())
    layout = Layout("top")
    extent = route.shielded_route(layout, "vb", 8.0, sizes, turn)
    end_labels(layout, sizes, extent.y1, ["vb", "vss"])
    drawn(layout, tmp_path / "top.gds")
    assert check(write_config(tmp_path / "structure.toml"), tmp_path) == OK


# gaps of one grid step

def test_break_in_a_side_wire_fails(tmp_path):
    fails_with(tmp_path, "break in the vss met2 beside vb", cut="met2")


@pytest.mark.parametrize("layer, word", [("met1", "under"), ("met3", "over")])
def test_slot_in_a_plate_fails(tmp_path, layer, word):
    fails_with(tmp_path, f"no vss {layer} {word} vb to {PLATE_REACH:g} um past its edges", cut=layer)


# limits

def test_side_wire_at_the_gap_limit_passes(tmp_path):
    gap = round(SIDE_GAP * 1000)
    assert run(tmp_path, gaps=(gap, gap)) == OK


@pytest.mark.parametrize("side", [0, 1])
def test_side_wire_just_past_the_gap_limit_fails(tmp_path, side):
    gaps = [GAP, GAP]
    gaps[side] = round(SIDE_GAP * 1000) + STEP
    fails_with(tmp_path, f"no vss met2 within {SIDE_GAP:g} um beside vb", gaps=tuple(gaps))


def test_plates_at_the_reach_pass(tmp_path):
    assert run(tmp_path, reach=round(PLATE_REACH * 1000)) == OK


@pytest.mark.parametrize("layer, word", [("met1", "under"), ("met3", "over")])
def test_plate_just_short_of_the_reach_fails(tmp_path, layer, word):
    short = round(PLATE_REACH * 1000) - STEP
    write_route(tmp_path / "top.gds", plate_layers=[name for name in ("met1", "met3") if name != layer])
    drawing = db.Layout()
    drawing.read(str(tmp_path / "top.gds"))
    drawing.top_cell().shapes(drawing.layer(*LAYER[layer])).insert(db.Box(-WIRE - short, 0, WIRE + short, LENGTH))
    drawing.write(str(tmp_path / "top.gds"))
    messages = [message for _, _, message in check(write_config(tmp_path / "structure.toml"), tmp_path)]
    assert any(f"no vss {layer} {word} vb" in message for message in messages), messages


# missing, on a wrong layer, or not tied

def test_one_side_wire_missing_fails(tmp_path):
    fails_with(tmp_path, "no vss met2 within", gaps=(GAP, None))


def test_no_shield_fails(tmp_path):
    fails_with(tmp_path, "no vss met1 under vb", gaps=(None, None), plate_layers=())


def test_side_wires_on_met1_fail(tmp_path):
    fails_with(tmp_path, "no vss met2 within", side_layer="met1")


def test_upper_plate_on_met4_fails(tmp_path):
    fails_with(tmp_path, "no vss met3 over vb", plate_layers=("met1", "met4"))


def test_side_wires_without_vias_are_not_tied(tmp_path):
    fails_with(tmp_path, "no vss met2 within", vias=False)


def test_shield_labelled_another_net_fails(tmp_path):
    fails_with(tmp_path, "no vss met1 under vb", ground="vdd")
    fails_with(tmp_path, "no pin labelled vss", "faulty", ground="vdd")


def test_bias_wire_tied_to_its_shield_fails(tmp_path):
    fails_with(tmp_path, "vb and vss are one net", "faulty", bridge=True)


def test_bias_wire_past_the_end_of_its_shield_fails(tmp_path):
    fails_with(tmp_path, "no vss met2 within", past=1000)
    fails_with(tmp_path, "no vss met3 over vb", past=1000)


def test_bias_wire_on_met3_alone_fails(tmp_path):
    drawing = Route()
    wire = db.Box(-WIRE, 0, WIRE, LENGTH)
    drawing.paint("met3", wire)
    drawing.label("vb", "met3", wire)
    drawing.write(tmp_path / "top.gds")
    results = check(write_config(tmp_path / "structure.toml"), tmp_path)
    assert ("top", False, "bias shield faulty: top: vb has no met2") in results


def test_bias_wire_along_the_outline_fails(tmp_path):
    fails_with(tmp_path, "vb runs along the cell's outline", gaps=(None, GAP))


# a core where the net is spread to its loads

def with_core(path, stub=0):
    """The route, and under its lower end a core cell whose bare met2 carries the bias wire on;
    stub nm of bare wire are left in the top cell between the route and the core."""
    write_route(path)
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell("top")
    core = layout.create_cell("core")
    core.shapes(layout.layer(*LAYER["met2"])).insert(db.Box(-WIRE, -3000, WIRE, 0))
    core.shapes(layout.layer(*LAYER["met1"])).insert(db.Box(-2000, -3000, 2000, -2500))
    top.insert(db.CellInstArray(core.cell_index(), db.Trans(0, -stub)))
    if stub:
        top.shapes(layout.layer(*LAYER["met2"])).insert(db.Box(-WIRE, -stub, WIRE, 0))
    layout.write(str(path))


CORE = '[[shield]]\ncell = "top"\ncore = "core"\nnet = "vb"\nground = "vss"\n'


def test_bare_wire_inside_the_core_passes(tmp_path):
    with_core(tmp_path / "top.gds")
    assert check(write_config(tmp_path / "structure.toml", CORE), tmp_path) == OK


def test_bare_wire_without_the_core_named_fails(tmp_path):
    with_core(tmp_path / "top.gds")
    messages = [message for _, _, message in check(write_config(tmp_path / "structure.toml"), tmp_path)]
    assert any("no vss met2 within" in message for message in messages), messages


def test_bare_stub_just_outside_the_core_fails(tmp_path):
    with_core(tmp_path / "top.gds", stub=STEP)
    messages = [message for _, _, message in check(write_config(tmp_path / "structure.toml", CORE), tmp_path)]
    assert any("no vss met2 within" in message for message in messages), messages


def test_core_not_placed_fails(tmp_path, capsys):
    write_route(tmp_path / "top.gds")
    assert main(["--config", str(write_config(tmp_path / "structure.toml", CORE)), "--gds-dir", str(tmp_path)]) == 2
    assert "cell top places no core" in capsys.readouterr().err


def test_list_of_cores_passes(tmp_path):
    with_core(tmp_path / "top.gds")
    listed = CORE.replace('core = "core"', 'core = ["core"]')
    assert check(write_config(tmp_path / "structure.toml", listed), tmp_path) == OK


def test_core_of_a_list_not_placed_fails(tmp_path, capsys):
    with_core(tmp_path / "top.gds")
    listed = CORE.replace('core = "core"', 'core = ["core", "other"]')
    assert main(["--config", str(write_config(tmp_path / "structure.toml", listed)), "--gds-dir", str(tmp_path)]) == 2
    assert "cell top places no other" in capsys.readouterr().err


def test_empty_list_of_cores_fails(tmp_path, capsys):
    with_core(tmp_path / "top.gds")
    listed = CORE.replace('core = "core"', "core = []")
    assert main(["--config", str(write_config(tmp_path / "structure.toml", listed)), "--gds-dir", str(tmp_path)]) == 2
    assert "'core' must be a name or a list of names" in capsys.readouterr().err


# input errors

def test_missing_gds(tmp_path, capsys):
    write_config(tmp_path / "structure.toml")
    input_error(tmp_path, capsys, "no GDS for cell top")


@pytest.mark.parametrize("damage", ["random", "truncated"])
def test_garbled_gds(tmp_path, capsys, damage):
    path = tmp_path / "top.gds"
    write_route(path)
    if damage == "random":
        path.write_bytes(random.Random(11).randbytes(4096))
    else:
        path.write_bytes(path.read_bytes()[:300])
    write_config(tmp_path / "structure.toml")
    input_error(tmp_path, capsys, "cannot read GDS")


SHIELD = '[[shield]]\ncell = "top"\nnet = "vb"\n'


@pytest.mark.parametrize("text, match", [
    ("[[shield]\ncell = ", "is not valid TOML"),
    (SHIELD, "missing key 'ground'"),
    (SHIELD + 'ground = ""\n', "'ground' must be a non-empty string"),
    (SHIELD + 'ground = "vss"\nlayer = "met2"\n', "unknown key 'layer'"),
    (SHIELD + 'ground = "vss"\n' + SHIELD + 'ground = "vss"\n', "net vb of cell top is listed twice"),
    ('shield = "top"\n', "must be an array of tables"),
])
def test_bad_configuration(tmp_path, capsys, text, match):
    write_route(tmp_path / "top.gds")
    write_config(tmp_path / "structure.toml", text)
    input_error(tmp_path, capsys, match)


def test_missing_configuration(tmp_path, capsys):
    write_route(tmp_path / "top.gds")
    input_error(tmp_path, capsys, "no configuration at", config=tmp_path / "absent.toml")


# command line

def test_cell_arguments_cover_both_lists(tmp_path, capsys):
    write_route(tmp_path / "top.gds")
    config = write_config(tmp_path / "structure.toml",
                          '[[ring]]\ncell = "ringed"\nnet = "vss"\nrings = 1\n'
                          '[[shield]]\ncell = "top"\nnet = "vb"\nground = "vss"\n')
    arguments = ["--config", str(config), "--gds-dir", str(tmp_path)]
    assert main(arguments + ["top"]) == 0
    assert capsys.readouterr().out == "ok: top: vb shielded by vss on met1, met2 and met3\n"

    # every listed cell by default, and the ringed one has no GDS here
    assert main(arguments) == 2
    assert "no GDS for cell ringed" in capsys.readouterr().err

    write_route(tmp_path / "top.gds", cut="met3")
    assert main(arguments + ["top"]) == 1
    assert capsys.readouterr().out.startswith("bias shield missing: top: ")
