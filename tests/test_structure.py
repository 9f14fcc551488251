import random

import klayout.db as db
import pytest

from veegrid.checks.structure import StructureError, check, main

TAP, PSDM, NSDM = (65, 44), (94, 20), (93, 44)
LICON, LI, MCON = (66, 44), (67, 20), (67, 44)
METAL = {"met1": ((68, 20), (68, 5)), "met2": ((69, 20), (69, 5))}


def frame(gap, solid=False):
    ring = db.Region(db.Box(2000, 2000, 10000, 10000))
    if not solid:
        ring -= db.Region(db.Box(3000, 3000, 9000, 9000))
    if gap:
        ring -= db.Region(db.Box(7000, 2000, 7005, 3000))
    return ring


def write_gds(path, ring=True, gap=None, implant=PSDM, metal="met1", around="core", label="vss", strap=False,
              solid=False):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")

    def paint(cell, layer, shape):
        cell.shapes(layout.layer(*layer)).insert(shape)

    # the named core and a second child beside it
    places = {"core": (5000, 5000), "other": (20000, 5000)}
    if around == "other":
        places = {"core": (20000, 5000), "other": (5000, 5000)}
    for name, (x, y) in places.items():
        child = layout.create_cell(name)
        paint(child, METAL["met1"][0], db.Box(0, 0, 2000, 2000))
        inst = top.insert(db.CellInstArray(child.cell_index(), db.Trans(x, y)))
        inst.set_property(61, "Xcore" if name == "core" else "Xother")

    if ring:
        metal_layer, label_layer = METAL[metal]
        for layer in (TAP, implant, LI, metal_layer):
            paint(top, layer, frame(gap == "all" or (gap == "metal" and layer == metal_layer), solid))
        for x in (2500, 9500):
            for y in (2500, 9500):
                contact = db.Box(x - 85, y - 85, x + 85, y + 85)
                paint(top, LICON, contact)
                paint(top, MCON, contact)
        paint(top, label_layer, db.Text(label, db.Trans(5000, 2500)))
        if strap:
            paint(top, metal_layer, db.Box(5800, 2900, 6200, 5500))

    layout.write(str(path))


def write_config(path, cell="top", instance="Xcore", net="vss", text=None):
    if text is None:
        text = f'[[ring]]\ncell = "{cell}"\ninstance = "{instance}"\nnet = "{net}"\n'
    path.write_text(text)
    return path


def run(tmp_path, **options):
    write_gds(tmp_path / "top.gds", **options)
    return check(write_config(tmp_path / "structure.toml"), tmp_path)


def fails_with(tmp_path, reason, **options):
    [(cell, ok, message)] = run(tmp_path, **options)
    assert cell == "top" and not ok
    assert message.startswith("guard ring missing: top: ")
    assert reason in message


# ring results

def test_clean_ring_passes(tmp_path):
    assert run(tmp_path) == [("top", True, "ok: top: guard ring around Xcore tied to vss")]


def test_strap_into_core_still_passes(tmp_path):
    [(_, ok, _)] = run(tmp_path, strap=True)
    assert ok


def test_gap_across_ring_fails(tmp_path):
    fails_with(tmp_path, "no closed p-tap ring", gap="all")


def test_gap_in_met1_only_fails(tmp_path):
    fails_with(tmp_path, "no closed met1 ring", gap="metal")


def test_ntap_ring_fails(tmp_path):
    fails_with(tmp_path, "no closed p-tap ring", implant=NSDM)


def test_ring_on_met2_fails(tmp_path):
    fails_with(tmp_path, "no closed met1 ring", metal="met2")


def test_ring_around_other_instance_fails(tmp_path):
    fails_with(tmp_path, "no closed p-tap ring around Xcore", around="other")


def test_ring_not_tied_to_vss_fails(tmp_path):
    fails_with(tmp_path, "not on net vss", label="vdd")


def test_solid_plate_over_the_instance_is_no_ring(tmp_path):
    fails_with(tmp_path, "no closed p-tap ring", solid=True)


def test_no_ring_fails(tmp_path):
    fails_with(tmp_path, "no closed p-tap ring", ring=False)


# input errors

def input_error(tmp_path, capsys, match, config=None):
    config = config or tmp_path / "structure.toml"
    with pytest.raises(StructureError, match=match):
        check(config, tmp_path)
    assert main(["--config", str(config), "--gds-dir", str(tmp_path)]) == 2
    assert capsys.readouterr().err.startswith("error: ")


def test_missing_gds(tmp_path, capsys):
    write_config(tmp_path / "structure.toml")
    input_error(tmp_path, capsys, "no GDS for cell top")


@pytest.mark.parametrize("damage", ["random", "truncated"])
def test_garbled_gds(tmp_path, capsys, damage):
    path = tmp_path / "top.gds"
    write_gds(path)
    if damage == "random":
        path.write_bytes(random.Random(7).randbytes(4096))
    else:
        path.write_bytes(path.read_bytes()[:300])
    write_config(tmp_path / "structure.toml")
    input_error(tmp_path, capsys, "cannot read GDS")


def test_missing_top_cell(tmp_path, capsys):
    write_gds(tmp_path / "top.gds")
    (tmp_path / "top.gds").rename(tmp_path / "renamed.gds")
    write_config(tmp_path / "structure.toml", cell="renamed")
    input_error(tmp_path, capsys, "has no cell named renamed")


def test_missing_instance(tmp_path, capsys):
    write_gds(tmp_path / "top.gds")
    write_config(tmp_path / "structure.toml", instance="Xmissing")
    input_error(tmp_path, capsys, "cell top has no instance named Xmissing")


def test_unknown_cell(tmp_path, capsys):
    write_gds(tmp_path / "top.gds")
    write_config(tmp_path / "structure.toml", cell="nonesuch")
    input_error(tmp_path, capsys, "no GDS for cell nonesuch")


@pytest.mark.parametrize("text, match", [
    ("[[ring]\ncell = ", "is not valid TOML"),
    ("", "has no \\[\\[ring\\]\\] entry"),
    ('[[ring]]\ncell = "top"\ninstance = "Xcore"\nnet = "vss"\nlayer = "met1"\n', "unknown key 'layer'"),
    ('[[ring]]\ncell = "top"\ninstance = "Xcore"\n', "missing key 'net'"),
])
def test_bad_configuration(tmp_path, capsys, text, match):
    write_gds(tmp_path / "top.gds")
    write_config(tmp_path / "structure.toml", text=text)
    input_error(tmp_path, capsys, match)


def test_missing_configuration(tmp_path, capsys):
    input_error(tmp_path, capsys, "no configuration at", config=tmp_path / "absent.toml")


# exit status

def test_main_exit_status(tmp_path, capsys):
    config = write_config(tmp_path / "structure.toml")
    arguments = ["--config", str(config), "--gds-dir", str(tmp_path)]

    write_gds(tmp_path / "top.gds", ring=False)
    assert main(arguments) == 1
    assert capsys.readouterr().out.startswith("guard ring missing: top: ")

    write_gds(tmp_path / "top.gds")
    assert main(arguments) == 0
    assert capsys.readouterr().out == "ok: top: guard ring around Xcore tied to vss\n"
