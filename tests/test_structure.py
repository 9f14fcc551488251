import random

import klayout.db as db
import pytest

from veegrid.checks.structure import CONTACT_REACH, StructureError, check, main

NWELL, DNWELL, DIFF, TAP = (64, 20), (64, 18), (65, 20), (65, 44)
PSDM, NSDM, POLY, LICON = (94, 20), (93, 44), (66, 20), (66, 44)
LI, MCON, CAPM = (67, 20), (67, 44), (89, 44)
METAL = {"met1": ((68, 20), (68, 5), (68, 16)), "met2": ((69, 20), (69, 5), (69, 16))}
VIA = (68, 44)

# ring band from 2 to 3 um and from 9 to 10 um, in nm
OUTER, INNER = (2000, 10000), (3000, 9000)
BAR, PITCH = 170, 500


def frame(origin=(0, 0), gap=False, solid=False):
    x, y = origin
    ring = db.Region(db.Box(OUTER[0], OUTER[0], OUTER[1], OUTER[1]))
    if not solid:
        ring -= db.Region(db.Box(INNER[0], INNER[0], INNER[1], INNER[1]))
    if gap:
        ring -= db.Region(db.Box(7000, 2000, 7005, 3000))
    return ring.moved(x, y)


def bars(sides="all", gap=None):
    """Contact bars across the full width of the band, so that the reach to a contact is along
    the band only. gap leaves that many nm between two bars of the bottom side."""
    found = db.Region()
    along = list(range(OUTER[0], OUTER[1] - BAR + 1, PITCH))
    across = list(range(INNER[0], INNER[1] - BAR + 1, PITCH))
    bottom = along
    if gap is not None:
        edge = 4000 + BAR
        bottom = [x for x in along if x <= 4000] + [edge + gap] + [x for x in along if x > edge + gap + BAR]
    if sides == "all":
        for x in bottom:
            found.insert(db.Box(x, OUTER[0], x + BAR, INNER[0]))
        for x in along:
            found.insert(db.Box(x, INNER[1], x + BAR, OUTER[1]))
    for y in across:
        if sides in ("all", "left"):
            found.insert(db.Box(OUTER[0], y, INNER[0], y + BAR))
        if sides == "all":
            found.insert(db.Box(INNER[1], y, OUTER[1], y + BAR))
    return found


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("top")

    def paint(self, cell, layer, shape):
        cell.shapes(self.layout.layer(*layer)).insert(shape)

    def core(self):
        """A child cell holding one small transistor."""
        cell = self.layout.cell("core")
        if cell is None:
            cell = self.layout.create_cell("core")
            self.paint(cell, DIFF, db.Box(200, 600, 1800, 1400))
            self.paint(cell, POLY, db.Box(900, 400, 1100, 1600))
            self.paint(cell, METAL["met1"][0], db.Box(0, 0, 2000, 200))
        return cell

    def ring(self, cell, origin=(0, 0), gap=None, implant=PSDM, metal="met1", solid=False, sides="all",
             contact_gap=None, via_sides="all"):
        metal_layer = METAL[metal][0]
        for layer in (TAP, implant, LI, metal_layer):
            cut = gap == "all" or gap == layer or (gap == "metal" and layer == metal_layer)
            for polygon in frame(origin, cut, solid).each():
                self.paint(cell, layer, polygon)
        for layer, chosen in ((LICON, sides), (MCON, via_sides)):
            for polygon in bars(chosen, contact_gap if layer == LICON else None).moved(*origin).each():
                self.paint(cell, layer, polygon)

    def label(self, text, box, pin=True, metal="met1"):
        layer, label_layer, pin_layer = METAL[metal]
        self.paint(self.top, label_layer, db.Text(text, db.Trans(box.center().x, box.center().y)))
        if pin:
            self.paint(self.top, pin_layer, box)

    def write(self, path):
        self.layout.write(str(path))


ON_RING = db.Box(4800, 2300, 5200, 2700)


def write_gds(path, ring=True, around="core", label="vss", pin=True, strap=False, device=None, well=None,
              **options):
    drawing = Drawing()
    top = drawing.top

    # the named core and a second child beside it
    core = drawing.core()
    other = drawing.layout.create_cell("other")
    drawing.paint(other, METAL["met1"][0], db.Box(0, 0, 2000, 2000))
    places = {"core": (5000, 5000), "other": (20000, 5000)}
    if around == "other":
        places = {"core": (20000, 5000), "other": (5000, 5000)}
    top.insert(db.CellInstArray(core.cell_index(), db.Trans(*places["core"])))
    top.insert(db.CellInstArray(other.cell_index(), db.Trans(*places["other"])))

    if ring:
        drawing.ring(top, **options)
        drawing.label(label, ON_RING, pin, options.get("metal", "met1"))
        if strap:
            drawing.paint(top, METAL["met1"][0], db.Box(5800, 2900, 6200, 5500))
    if device is not None:
        drawing.paint(top, device, db.Box(14000, 5000, 15000, 6000))
    if well is not None:
        drawing.paint(top, well, db.Box(1000, 1000, 11000, 4000))
    drawing.write(path)


def write_config(path, cell="top", core="core", net="vss", rings=1, text=None):
    if text is None:
        text = f'[[ring]]\ncell = "{cell}"\nnet = "{net}"\nrings = {rings}\n'
        if core is not None:
            text += f'core = "{core}"\n'
    path.write_text(text)
    return path


def run(tmp_path, core="core", rings=1, **options):
    write_gds(tmp_path / "top.gds", **options)
    return check(write_config(tmp_path / "structure.toml", core=core, rings=rings), tmp_path)


def fails_with(tmp_path, reason, kind="missing", **options):
    results = run(tmp_path, **options)
    assert all(cell == "top" and not ok for cell, ok, _ in results)
    messages = [message for _, _, message in results]
    assert any(message.startswith(f"guard ring {kind}: top: ") and reason in message for message in messages), messages


# closed and tied

def test_clean_ring_passes(tmp_path):
    assert run(tmp_path) == [("top", True, "ok: top: guard ring around core tied to vss")]


def test_clean_ring_without_core_passes(tmp_path):
    assert run(tmp_path, core=None) == [("top", True, "ok: top: guard ring tied to vss")]


def test_strap_into_core_still_passes(tmp_path):
    [(_, ok, _)] = run(tmp_path, strap=True)
    assert ok


def test_gap_across_ring_fails(tmp_path):
    fails_with(tmp_path, "no closed p-tap ring", gap="all")


def test_gap_in_li_only_fails(tmp_path):
    fails_with(tmp_path, "no closed li ring", "faulty", gap=LI)


def test_gap_in_met1_only_fails(tmp_path):
    fails_with(tmp_path, "no closed met1 ring", "faulty", gap="metal")


def test_ntap_ring_fails(tmp_path):
    fails_with(tmp_path, "no closed p-tap ring", implant=NSDM)


def test_ring_on_met2_fails(tmp_path):
    fails_with(tmp_path, "no closed met1 ring", "faulty", metal="met2")


def test_ring_around_other_instance_fails(tmp_path):
    fails_with(tmp_path, "no closed p-tap ring around core", around="other")


def test_solid_plate_over_the_core_is_no_ring(tmp_path):
    fails_with(tmp_path, "no closed p-tap ring", solid=True)


def test_no_ring_fails(tmp_path):
    fails_with(tmp_path, "no closed p-tap ring", ring=False)


def test_no_ring_without_core_fails(tmp_path):
    fails_with(tmp_path, "0 closed p-tap rings, 1 listed", ring=False, core=None)


# kind 1: contacts

def test_licon_on_one_side_only_fails(tmp_path):
    fails_with(tmp_path, f"more than {CONTACT_REACH:g} um from licon", "faulty", sides="left")


def test_mcon_on_one_side_only_fails(tmp_path):
    fails_with(tmp_path, f"more than {CONTACT_REACH:g} um from mcon", "faulty", via_sides="left")


def test_licon_gap_at_the_reach_passes(tmp_path):
    [(_, ok, _)] = run(tmp_path, contact_gap=int(2 * CONTACT_REACH * 1000))
    assert ok


def test_licon_gap_just_past_the_reach_fails(tmp_path):
    fails_with(tmp_path, "from licon", "faulty", contact_gap=int(2 * CONTACT_REACH * 1000) + 20)


def test_ring_without_licon_fails(tmp_path):
    fails_with(tmp_path, "has no licon", "faulty", sides="none")


# kind 2: devices outside the ring

@pytest.mark.parametrize("layer", [DIFF, POLY, CAPM])
def test_device_outside_the_ring_fails(tmp_path, layer):
    fails_with(tmp_path, "device layers outside every guard ring", "faulty", device=layer)


def test_device_outside_the_ring_without_core_fails(tmp_path):
    fails_with(tmp_path, "device layers outside every guard ring", "faulty", device=DIFF, core=None)


# kind 3: tied by a label, not by metal

def test_label_without_pin_fails(tmp_path):
    fails_with(tmp_path, "no pin labelled vss", "faulty", pin=False)


def test_ring_not_tied_to_vss_fails(tmp_path):
    fails_with(tmp_path, "no pin labelled vss", "faulty", label="vdd")


def island(path, pins_on_ring):
    """A vss pin on a met1 island away from the ring, and on the ring a plain label or a pin."""
    drawing = Drawing()
    drawing.top.insert(db.CellInstArray(drawing.core().cell_index(), db.Trans(5000, 5000)))
    drawing.ring(drawing.top)
    drawing.label("vss", ON_RING, pin=pins_on_ring)
    far = db.Box(14000, 2000, 15000, 3000)
    drawing.paint(drawing.top, METAL["met1"][0], far)
    drawing.label("vss", far)
    drawing.write(path)


def test_ring_labelled_but_not_joined_to_the_pin_fails(tmp_path):
    island(tmp_path / "top.gds", pins_on_ring=False)
    results = check(write_config(tmp_path / "structure.toml"), tmp_path)
    assert [ok for _, ok, _ in results] == [False]
    assert "met1 ring around core has no metal path to the vss pin" in results[0][2]


def test_vss_pins_on_separate_nets_fail(tmp_path):
    island(tmp_path / "top.gds", pins_on_ring=True)
    results = check(write_config(tmp_path / "structure.toml"), tmp_path)
    assert [ok for _, ok, _ in results] == [False]
    assert "the 2 pins labelled vss are on 2 separate nets" in results[0][2]


def test_pin_joined_through_met2_passes(tmp_path):
    drawing = Drawing()
    drawing.top.insert(db.CellInstArray(drawing.core().cell_index(), db.Trans(5000, 5000)))
    drawing.ring(drawing.top)
    drawing.paint(drawing.top, METAL["met2"][0], db.Box(4800, 2300, 15000, 2700))
    drawing.paint(drawing.top, VIA, db.Box(4900, 2400, 5050, 2550))
    drawing.label("vss", db.Box(14500, 2300, 15000, 2700), metal="met2")
    drawing.write(tmp_path / "top.gds")
    [(_, ok, _)] = check(write_config(tmp_path / "structure.toml"), tmp_path)
    assert ok


def met5_pin(path, via4=True):
    """A vss pin on met5, joined to the ring by vias up from met1 over the ring."""
    drawing = Drawing()
    drawing.top.insert(db.CellInstArray(drawing.core().cell_index(), db.Trans(5000, 5000)))
    drawing.ring(drawing.top)
    cut = db.Box(4900, 2400, 5100, 2600)
    for layer in ((69, 20), (70, 20), (71, 20)):
        drawing.paint(drawing.top, layer, cut.enlarged(100, 100))
    for layer in ((68, 44), (69, 44), (70, 44)) + (((71, 44),) if via4 else ()):
        drawing.paint(drawing.top, layer, cut)
    bar = db.Box(4000, 1500, 16000, 3500)
    drawing.paint(drawing.top, (72, 20), bar)
    drawing.paint(drawing.top, (72, 5), db.Text("vss", db.Trans(bar.center().x, bar.center().y)))
    drawing.paint(drawing.top, (72, 16), bar)
    drawing.write(path)


def test_pin_joined_through_met5_passes(tmp_path):
    met5_pin(tmp_path / "top.gds")
    [(_, ok, _)] = check(write_config(tmp_path / "structure.toml"), tmp_path)
    assert ok


def test_met5_pin_without_via4_fails(tmp_path):
    met5_pin(tmp_path / "top.gds", via4=False)
    [(_, ok, message)] = check(write_config(tmp_path / "structure.toml"), tmp_path)
    assert not ok and "met1 ring around core has no metal path to the vss pin" in message


# kind 4: a p-tap ring in an n-well

@pytest.mark.parametrize("well", [NWELL, DNWELL])
def test_ring_in_nwell_fails(tmp_path, well):
    fails_with(tmp_path, "lies in n-well", "faulty", well=well)


def test_nwell_inside_the_opening_passes(tmp_path):
    drawing_path = tmp_path / "top.gds"
    write_gds(drawing_path)
    layout = db.Layout()
    layout.read(str(drawing_path))
    layout.top_cell().shapes(layout.layer(*NWELL)).insert(db.Box(3500, 3500, 8500, 8500))
    layout.write(str(drawing_path))
    [(_, ok, _)] = check(write_config(tmp_path / "structure.toml"), tmp_path)
    assert ok


# kind 5: abutment cells

def abutment(path, bare=(), straps=True):
    """Four copies of a ringed cell side by side, with the rings joined in met1 and one pin."""
    drawing = Drawing()
    core = drawing.core()
    ringed = drawing.layout.create_cell("ringed")
    ringed.insert(db.CellInstArray(core.cell_index(), db.Trans(5000, 5000)))
    drawing.ring(ringed)
    lost = drawing.layout.create_cell("lost")
    lost.insert(db.CellInstArray(core.cell_index(), db.Trans(5000, 5000)))
    for index in range(4):
        x, y = 10000 * (index % 2), 10000 * (index // 2)
        cell = lost if index in bare else ringed
        drawing.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x, y)))
    if straps:
        drawing.paint(drawing.top, METAL["met1"][0], db.Box(9500, 2200, 12500, 2800))
        drawing.paint(drawing.top, METAL["met1"][0], db.Box(9500, 12200, 12500, 12800))
        drawing.paint(drawing.top, METAL["met1"][0], db.Box(2200, 9500, 2800, 12500))
    drawing.label("vss", ON_RING)
    drawing.write(path)


def test_abutment_with_four_rings_passes(tmp_path):
    abutment(tmp_path / "top.gds")
    results = check(write_config(tmp_path / "structure.toml", rings=4), tmp_path)
    assert results == [("top", True, "ok: top: 4 guard rings around core tied to vss")]


def test_abutment_copy_without_its_ring_fails(tmp_path):
    abutment(tmp_path / "top.gds", bare=(3,))
    messages = [message for _, ok, message in check(write_config(tmp_path / "structure.toml", rings=4), tmp_path)]
    assert "guard ring missing: top: no closed p-tap ring around core at (16.000, 15.800) um" in messages
    assert "guard ring missing: top: 3 closed p-tap rings, 4 listed" in messages


def test_abutment_rings_not_joined_fail(tmp_path):
    abutment(tmp_path / "top.gds", straps=False)
    results = check(write_config(tmp_path / "structure.toml", rings=4), tmp_path)
    unjoined = [message for _, ok, message in results if "no metal path to the vss pin" in message]
    assert len(unjoined) == 3


@pytest.mark.parametrize("listed, found, kind", [(4, 1, "missing"), (1, 4, "faulty")])
def test_ring_count_differs_from_the_list(tmp_path, listed, found, kind):
    if found == 4:
        abutment(tmp_path / "top.gds")
    else:
        write_gds(tmp_path / "top.gds")
    messages = [message for _, _, message in check(write_config(tmp_path / "structure.toml", rings=listed), tmp_path)]
    assert f"guard ring {kind}: top: {found} closed p-tap rings, {listed} listed" in messages


# input errors

def input_error(tmp_path, capsys, match, config=None, cells=()):
    config = config or tmp_path / "structure.toml"
    with pytest.raises(StructureError, match=match):
        check(config, tmp_path, list(cells))
    assert main(["--config", str(config), "--gds-dir", str(tmp_path), *cells]) == 2
    assert capsys.readouterr().err.startswith("error: ")


def test_missing_gds(tmp_path, capsys):
    write_config(tmp_path / "structure.toml")
    input_error(tmp_path, capsys, "no GDS for cell top")


@pytest.mark.parametrize("damage", ["random", "truncated", "empty"])
def test_garbled_gds(tmp_path, capsys, damage):
    path = tmp_path / "top.gds"
    write_gds(path)
    if damage == "random":
        path.write_bytes(random.Random(7).randbytes(4096))
    elif damage == "truncated":
        path.write_bytes(path.read_bytes()[:300])
    else:
        path.write_bytes(b"")
    write_config(tmp_path / "structure.toml")
    input_error(tmp_path, capsys, "cannot read GDS")


def test_missing_top_cell(tmp_path, capsys):
    write_gds(tmp_path / "top.gds")
    (tmp_path / "top.gds").rename(tmp_path / "renamed.gds")
    write_config(tmp_path / "structure.toml", cell="renamed")
    input_error(tmp_path, capsys, "has no cell named renamed")


def test_core_not_placed(tmp_path, capsys):
    write_gds(tmp_path / "top.gds")
    write_config(tmp_path / "structure.toml", core="nocore")
    input_error(tmp_path, capsys, "cell top places no nocore")


def test_unlisted_cell_asked_for(tmp_path, capsys):
    write_gds(tmp_path / "top.gds")
    write_config(tmp_path / "structure.toml")
    input_error(tmp_path, capsys, "lists no cell nonesuch", cells=["nonesuch"])


def test_unknown_cell(tmp_path, capsys):
    write_gds(tmp_path / "top.gds")
    write_config(tmp_path / "structure.toml", cell="nonesuch")
    input_error(tmp_path, capsys, "no GDS for cell nonesuch")


ENTRY = '[[ring]]\ncell = "top"\nnet = "vss"\n'


@pytest.mark.parametrize("text, match", [
    ("[[ring]\ncell = ", "is not valid TOML"),
    ("", "has no \\[\\[ring\\]\\] or \\[\\[shield\\]\\] entry"),
    (ENTRY + 'rings = 1\nlayer = "met1"\n', "unknown key 'layer'"),
    ('[[ring]]\ncell = "top"\nrings = 1\n', "missing key 'net'"),
    (ENTRY, "missing key 'rings'"),
    (ENTRY + "rings = 0\n", "'rings' must be a whole number"),
    (ENTRY + 'rings = "1"\n', "'rings' must be a whole number"),
    (ENTRY + "rings = true\n", "'rings' must be a whole number"),
    (ENTRY + 'rings = 1\ncore = ""\n', "'core' must be a non-empty string"),
    (ENTRY + "rings = 1\n" + ENTRY + "rings = 1\n", "cell top is listed twice"),
    (ENTRY + "rings = 1\nseg = [3, 4]\n", "'seg' must be a list of segmentations"),
    (ENTRY + "rings = 1\nseg = []\n", "'seg' must be a list of segmentations"),
    (ENTRY + 'rings = 1\nseg = ["4"]\n', "'seg' must be a list of segmentations"),
    (ENTRY + "rings = 1\nseg = 4\n", "'seg' must be a list of segmentations"),
    ("ring = 3\n", "must be an array of tables"),
    ('[other]\ncell = "top"\n', "unknown key 'other'"),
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
    assert capsys.readouterr().out == "ok: top: guard ring around core tied to vss\n"

    assert main(arguments + ["top"]) == 0
    assert capsys.readouterr().out == "ok: top: guard ring around core tied to vss\n"


# cells of some segmentations only

def test_cell_of_other_segmentations_is_left_out_of_the_full_run_and_checked_when_named(tmp_path, capsys):
    write_gds(tmp_path / "top.gds")
    config = write_config(tmp_path / "structure.toml", text=ENTRY + 'rings = 1\ncore = "core"\n'
                          + '[[ring]]\ncell = "variant"\nnet = "vss"\nrings = 1\nseg = [4, 5]\n')
    assert [cell for cell, _, _ in check(config, tmp_path, seg=6)] == ["top"]
    with pytest.raises(StructureError, match="no GDS for cell variant"):
        check(config, tmp_path, seg=5)
    with pytest.raises(StructureError, match="no GDS for cell variant"):
        check(config, tmp_path, ["variant"], seg=6)
    assert main(["--config", str(config), "--gds-dir", str(tmp_path), "--seg", "6"]) == 0
    assert main(["--config", str(config), "--gds-dir", str(tmp_path), "--seg", "4"]) == 2


@pytest.mark.parametrize("seg", [3, 8])
def test_segmentation_outside_4_to_7_is_refused(tmp_path, seg):
    write_gds(tmp_path / "top.gds")
    with pytest.raises(StructureError, match=f"got {seg}"):
        check(write_config(tmp_path / "structure.toml"), tmp_path, seg=seg)


def test_one_cell_listed_for_each_segmentation(tmp_path, capsys):
    write_gds(tmp_path / "top.gds")
    config = write_config(tmp_path / "structure.toml",
                          text=ENTRY + 'rings = 1\ncore = "core"\nseg = [6]\n' + ENTRY + 'rings = 3\nseg = [4, 5]\n')
    assert check(config, tmp_path, ["top"], seg=6) == check(config, tmp_path, seg=6)
    assert all(passed for _, passed, _ in check(config, tmp_path, ["top"], seg=6))
    assert not all(passed for _, passed, _ in check(config, tmp_path, ["top"], seg=4))


def test_one_cell_listed_twice_for_one_segmentation_fails(tmp_path, capsys):
    write_gds(tmp_path / "top.gds")
    config = write_config(tmp_path / "structure.toml",
                          text=ENTRY + 'rings = 1\nseg = [5, 6]\n' + ENTRY + 'rings = 3\nseg = [4, 5]\n')
    with pytest.raises(StructureError, match="cell top is listed twice"):
        check(config, tmp_path, seg=6)


def kit_ring_gds(path):
    """The clean ring round core, and beside it a cell of its own that holds a closed tap ring,
    as a kit PNP's collector is."""
    drawing = Drawing()
    drawing.top.insert(db.CellInstArray(drawing.core().cell_index(), db.Trans(5000, 5000)))
    drawing.ring(drawing.top)
    drawing.label("vss", ON_RING)
    kit = drawing.layout.create_cell("kit")
    drawing.ring(kit)
    drawing.top.insert(db.CellInstArray(kit.cell_index(), db.Trans(40000, 0)))
    drawing.write(path)


def test_taps_of_an_inner_kit_cell_are_left_out(tmp_path):
    kit_ring_gds(tmp_path / "top.gds")
    plain = write_config(tmp_path / "plain.toml", core=None)
    results = check(plain, tmp_path)
    assert not all(passed for _, passed, _ in results)
    inner = write_config(tmp_path / "inner.toml", text='[[ring]]\ncell = "top"\nnet = "vss"\nrings = 1\ninner = "kit"\n')
    assert check(inner, tmp_path) == [("top", True, "ok: top: guard ring tied to vss")]


def test_inner_cell_not_placed_fails(tmp_path):
    kit_ring_gds(tmp_path / "top.gds")
    config = write_config(tmp_path / "inner.toml", text='[[ring]]\ncell = "top"\nnet = "vss"\nrings = 1\ninner = "nocell"\n')
    with pytest.raises(StructureError, match="places no nocell"):
        check(config, tmp_path)
