import re

import klayout.db as db
import klayout.lay as lay
import pytest

from veegrid import design, pictures


HEADER = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
PORT = "C {iopin.sym} 0 0 0 0 {name=p1 lab=vss}\n"

# the sections that hold a met2 track table, by document and heading
TRACK_HEADER = "| net | met2 track centre y (um) | pin |"
TRACK_TABLES = {
    "unit_cell": ("unit_cell.md", "## Layout"),
    "cc_mirror": ("primitives.md", "## cc_mirror"),
    "dummy_ring": ("primitives.md", "## dummy_ring"),
}


def write_gds(folder, name="small", cell=None):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell or name)
    top.shapes(layout.layer(69, 20)).insert(db.Box(0, 0, 10000, 300))
    top.shapes(layout.layer(65, 20)).insert(db.Box(1000, 1000, 4000, 4700))
    layout.write(str(folder / f"{name}.gds"))


def fails(draw, name, folder, reason):
    out = folder / "picture.png"
    with pytest.raises(pictures.PictureError, match=reason):
        draw(name, folder, out)
    assert list(folder.glob("*.png")) == []


def test_layout_picture_covers_the_cell(tmp_path):
    write_gds(tmp_path)
    out = tmp_path / "small.png"
    # 10 um by 4.7 um with 0.2 um round it, at 100 pixels a micron
    assert pictures.draw_layout("small", tmp_path, out) == (1040, 510)
    pixels = lay.PixelBuffer.read_png(str(out))
    assert (pixels.width(), pixels.height()) == (1040, 510)
    assert out.stat().st_size > 1000


@pytest.mark.parametrize("content, reason", [
    (None, "no GDS for cell small"),
    (b"not a stream at all", "not a GDS stream"),
    (b"\x00\x06\x00\x02" + b"\xff" * 64, "cannot read GDS"),
])
def test_unreadable_gds_fails(tmp_path, content, reason):
    if content is not None:
        (tmp_path / "small.gds").write_bytes(content)
    fails(pictures.draw_layout, "small", tmp_path, reason)


def test_gds_without_the_cell_fails(tmp_path):
    write_gds(tmp_path, cell="other")
    fails(pictures.draw_layout, "small", tmp_path, "has no cell named small")


@pytest.mark.parametrize("content, reason", [
    (None, "no schematic for cell small"),
    ("garbage\n", "not an xschem schematic"),
])
def test_unreadable_schematic_fails(tmp_path, content, reason):
    if content is not None:
        (tmp_path / "small.sch").write_text(content)
    fails(pictures.draw_schematic, "small", tmp_path, reason)


@pytest.mark.parametrize("body, reason", [
    ("", "nothing to draw"),
    (PORT + "C {ipin.sym} 0 40 0 0 {name=p2 lab=", "malformed"),
    (PORT + "C {sky130_fd_pr/no_such_device.sym} 200 0 0 0 {name=M1}\n", "not found"),
])
def test_garbled_schematic_fails(tmp_path, body, reason):
    (tmp_path / "small.sch").write_text(HEADER + body)
    fails(pictures.draw_schematic, "small", tmp_path, reason)


def test_schematic_picture_has_the_size_xschem_gave(tmp_path):
    (tmp_path / "small.sch").write_text(HEADER + PORT)
    out = tmp_path / "small.png"
    width, height = pictures.draw_schematic("small", tmp_path, out)
    pixels = lay.PixelBuffer.read_png(str(out))
    assert (pixels.width(), pixels.height()) == (width, height)
    assert width > 0 and height > 0 and out.stat().st_size > 500


def read_track_table(document, heading):
    text = (pictures.ROOT / "doc" / document).read_text()
    section = re.split(r"^#+ ", text.split(heading + "\n", 1)[1], maxsplit=1, flags=re.MULTILINE)[0]
    assert TRACK_HEADER in section, f"{heading} in {document} has no met2 track table"
    table = section.split(TRACK_HEADER, 1)[1].split("\n\n", 1)[0]
    rows = []
    for line in table.strip().splitlines()[1:]:
        net, y, pin = [cell.strip() for cell in line.strip("|").split("|")]
        rows.append((net, float(y), pin == "yes"))
    return rows


@pytest.mark.parametrize("cell", TRACK_TABLES)
def test_track_tables_follow_the_layout(cell):
    assert read_track_table(*TRACK_TABLES[cell]) == pictures.tracks(cell, design.load())
