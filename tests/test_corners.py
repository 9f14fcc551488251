import os

import pytest

from veegrid.analysis import corners
from veegrid.analysis.corners import CornerError

SS_M40 = {"name": "ss_m40", "process": "ss", "vdd": 1.8, "temp": -40}
KIT = os.environ.get("PDK_ROOT", "") + "/sky130A/libs.tech/combined"
DECK = f"""* run at ss, 1.8 V, -40 C, res high, cap high
.param MC_MM_SWITCH=0
.include {KIT}/continuous/parameters_fet_ss.spice
.include {KIT}/rescap/res_high__cap_high.spice
.option seed=1
.temp -40
.param vdd=1.8
.include "/somewhere/build/spice/design_params.spice"
.include cells.spice
Vdd vdd 0 {{vdd}}
"""


def test_signoff_deck_gives_the_corner_set_up():
    text = corners.corner_header("ss_m40")
    assert text.startswith("* run at ss, 1.8 V, -40 C")
    assert ".temp -40\n" in text
    assert "rescap/res_high__cap_high.spice" in text
    assert ".param MC_MM_SWITCH=0" in text
    assert "design_params" not in text and ".include cells.spice" not in text


def test_mismatch_samples_have_their_own_seeds():
    first, second = corners.sample_headers("tt_27", 2)
    assert ".param MC_MM_SWITCH=1" in first and "seed=1" in first and "seed=2" in second


def test_header_stops_at_the_project_lines():
    text = corners.header(DECK, SS_M40)
    assert text.splitlines()[-1] == ".param vdd=1.8"


@pytest.mark.parametrize("deck, says", [
    ("", "empty deck"),
    (DECK.replace("* run at", "* ran at"), "first line"),
    (DECK.replace(".temp -40\n", ""), "one .temp -40"),
    (DECK.replace(".temp -40\n", ".temp -40\n.temp 27\n"), "one .temp -40"),
    (DECK.replace("res_high__cap_high.spice", "res_nokit.spice"), "is missing"),
    (DECK.replace(".param MC_MM_SWITCH=0\n", ""), "MC_MM_SWITCH"),
    (DECK.split(".include \"/somewhere")[0], "no lines of the project's own"),
    ("\n".join(line for line in DECK.splitlines() if KIT not in line) + "\n", "no kit model file"),
])
def test_garbled_deck_fails(deck, says):
    with pytest.raises(CornerError, match=says):
        corners.header(deck, SS_M40)


def test_deck_of_another_corner_fails():
    with pytest.raises(CornerError, match="corner ff_125"):
        corners.header(DECK, {"name": "ff_125", "process": "ff", "vdd": 1.8, "temp": 125})


def test_unknown_corner_fails():
    with pytest.raises(CornerError, match="no corner nocorner"):
        corners.corner_header("nocorner")


def test_missing_deck_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(corners, "_simulate", lambda *arguments: tmp_path)
    with pytest.raises(CornerError, match="signoff wrote no deck"):
        corners.corner_header("ss_m40")


def test_missing_signoff_fails(monkeypatch):
    monkeypatch.setattr(corners.shutil, "which", lambda name: None)
    with pytest.raises(CornerError, match="signoff is not on PATH"):
        corners.corner_header("ss_m40")


def test_missing_and_garbled_configurations_fail(tmp_path):
    with pytest.raises(CornerError, match="configuration not found"):
        corners.corners(tmp_path / "absent.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[corner]\n")
    with pytest.raises(CornerError, match="not readable as TOML"):
        corners.corners(garbled)
    empty = tmp_path / "empty.toml"
    empty.write_text('name = "x"\n')
    with pytest.raises(CornerError, match="names no corner"):
        corners.corners(empty)
