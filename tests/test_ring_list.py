import pytest

from veegrid import build, design
from veegrid.layout.guard import guard_ring
from veegrid.layout.tcl import Box, Layout


@pytest.fixture(scope="module")
def product():
    done, children = build.describe(build.every_cell(design.load()), design.load())
    layouts = {name: drawn for name, (_, drawn) in done.items()}
    for placed in children.values():
        layouts.update({child.name: child for child in placed})
    return layouts


def product_cells():
    return build.every_cell(design.load())


def test_every_ringed_cell_is_listed_with_its_count(product):
    build.check_ring_list(list(product_cells()), product)
    counts = build.ring_counts(product)
    assert counts["cc_mirror"] == 1 and counts["abut_cc_mirror"] == 4 and counts["cc_mirror_core"] == 0


def ringed(name="unit_cell"):
    layout = Layout(name)
    guard_ring(layout, Box(0, 0, 10, 10))
    return layout


def test_ringed_cell_missing_from_the_list_fails(tmp_path):
    ring_list = tmp_path / "structure.toml"
    ring_list.write_text('[[ring]]\ncell = "cc_mirror"\nnet = "vss"\nrings = 1\n')
    with pytest.raises(build.BuildError, match="unit_cell draws 1 guard ring, but .* does not list it"):
        build.check_ring_list(["unit_cell"], {"unit_cell": ringed()}, ring_list)


def test_abutment_of_a_ringed_cell_counts_every_copy(tmp_path):
    abutment = Layout("abut_unit_cell")
    for index in range(4):
        abutment.place("unit_cell", f"X{index}", 20 * index, 0)
    layouts = {"unit_cell": ringed(), "abut_unit_cell": abutment}
    ring_list = tmp_path / "structure.toml"
    for listed, fails in ((3, True), (4, False), (5, True)):
        ring_list.write_text(f'[[ring]]\ncell = "abut_unit_cell"\nnet = "vss"\nrings = {listed}\n'
                             '[[ring]]\ncell = "unit_cell"\nnet = "vss"\nrings = 1\n')
        if fails:
            with pytest.raises(build.BuildError, match=f"lists {listed} guard rings for abut_unit_cell, which draws 4"):
                build.check_ring_list(["unit_cell", "abut_unit_cell"], layouts, ring_list)
        else:
            build.check_ring_list(["unit_cell", "abut_unit_cell"], layouts, ring_list)


def test_listed_cell_that_draws_no_ring_fails(tmp_path):
    ring_list = tmp_path / "structure.toml"
    ring_list.write_text('[[ring]]\ncell = "unit_cell"\nnet = "vss"\nrings = 1\n')
    with pytest.raises(build.BuildError, match="lists 1 guard ring for unit_cell, which draws 0"):
        build.check_ring_list(["unit_cell"], {"unit_cell": Layout("unit_cell")}, ring_list)


def test_core_that_the_cell_does_not_place_fails(tmp_path):
    ring_list = tmp_path / "structure.toml"
    ring_list.write_text('[[ring]]\ncell = "unit_cell"\ncore = "cc_mirror_core"\nnet = "vss"\nrings = 1\n')
    with pytest.raises(build.BuildError, match="names core cc_mirror_core for unit_cell, which does not place it"):
        build.check_ring_list(["unit_cell"], {"unit_cell": ringed()}, ring_list)


@pytest.mark.parametrize("text, match", [
    ('[[ring]]\ncell = "nocell"\nnet = "vss"\nrings = 1\n', "lists unknown cell nocell"),
    ("[[ring]\n", "is not valid TOML"),
    (None, "no configuration at"),
])
def test_bad_list_fails(tmp_path, text, match):
    ring_list = tmp_path / "structure.toml"
    if text is not None:
        ring_list.write_text(text)
    with pytest.raises(build.BuildError, match=match):
        build.check_ring_list(["unit_cell"], {"unit_cell": ringed()}, ring_list)


# shields

SHIELD = '[[shield]]\ncell = "{cell}"\nnet = "{net}"\nground = "vss"\n'


def shielded(name="bias_route", net="vb"):
    layout = Layout(name)
    layout.shields.append(net)
    return layout


def test_every_shielded_cell_is_listed(product):
    build.check_shield_list(list(product_cells()), product)
    counts = build.shield_counts(product)
    assert counts["bias_route"] == 1 and counts["abut_bias_route"] == 2 and counts["unit_cell"] == 0


def test_shielded_cell_missing_from_the_list_fails(tmp_path):
    shield_list = tmp_path / "structure.toml"
    shield_list.write_text('[[ring]]\ncell = "unit_cell"\nnet = "vss"\nrings = 1\n')
    with pytest.raises(build.BuildError, match="bias_route draws a shielded route, but .* lists no shield for it"):
        build.check_shield_list(["bias_route"], {"bias_route": shielded()}, shield_list)


def test_cell_that_places_a_shielded_cell_must_be_listed(tmp_path):
    abutment = Layout("abut_bias_route")
    for index in range(2):
        abutment.place("bias_route", f"X{index}", 20 * index, 0)
    shield_list = tmp_path / "structure.toml"
    shield_list.write_text(SHIELD.format(cell="bias_route", net="vb"))
    with pytest.raises(build.BuildError, match="abut_bias_route draws 2 shielded routes, but"):
        build.check_shield_list(["bias_route", "abut_bias_route"],
                                {"bias_route": shielded(), "abut_bias_route": abutment}, shield_list)


def test_listed_cell_that_draws_no_shield_fails(tmp_path):
    shield_list = tmp_path / "structure.toml"
    shield_list.write_text(SHIELD.format(cell="bias_route", net="vb"))
    with pytest.raises(build.BuildError, match="lists a shield of vb for bias_route, which draws no shielded route"):
        build.check_shield_list(["bias_route"], {"bias_route": Layout("bias_route")}, shield_list)


def test_shielded_net_missing_from_the_list_fails(tmp_path):
    shield_list = tmp_path / "structure.toml"
    shield_list.write_text(SHIELD.format(cell="bias_route", net="vb2"))
    with pytest.raises(build.BuildError, match="bias_route shields vb, but .* does not list that net for it"):
        build.check_shield_list(["bias_route"], {"bias_route": shielded()}, shield_list)


@pytest.mark.parametrize("text, match", [
    (SHIELD.format(cell="nocell", net="vb"), "lists unknown cell nocell"),
    ("[[shield]\n", "is not valid TOML"),
    (None, "no configuration at"),
])
def test_bad_shield_list_fails(tmp_path, text, match):
    shield_list = tmp_path / "structure.toml"
    if text is not None:
        shield_list.write_text(text)
    with pytest.raises(build.BuildError, match=match):
        build.check_shield_list(["bias_route"], {"bias_route": shielded()}, shield_list)
