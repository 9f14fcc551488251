import pytest

from veegrid.analysis import emitter_wiring
from veegrid.analysis.emitter_wiring import WiringError

GOOD = ".subckt pnp_group e1 e8 vss\n.ends\n"


def test_deck_forces_the_ptat_current_into_both_emitters():
    text = emitter_wiring.deck("* set-up\n.temp 27\n", GOOD, 2e-6)
    assert "I1 0 e1 2e-06" in text and "I8 0 e8 2e-06" in text
    assert "Xgroup e1 e8 0 pnp_group" in text


@pytest.mark.parametrize("text, says", [
    (None, "no netlist"),
    (".subckt other e1 e8 vss\n.ends\n", "no .subckt pnp_group"),
    (".subckt pnp_group e8 e1 vss\n.ends\n", "has ports e8 e1 vss"),
])
def test_missing_or_garbled_netlist_fails(tmp_path, text, says):
    path = tmp_path / "pnp_group.spice"
    if text is not None:
        path.write_text(text)
    with pytest.raises(WiringError, match=says):
        emitter_wiring.subckt(path)


@pytest.mark.parametrize("stdout, says", [
    ("", "not printed: dvbe"),
    ("dvbe = nan\n", "not a finite number"),
    ("dvbe = 5.4e-02\ndvbe = 5.4e-02\n", "more than once"),
    ("dvbe = -5.4e-02\n", "not positive"),
])
def test_missing_or_garbled_simulator_output_fails(stdout, says):
    with pytest.raises(WiringError, match=says):
        emitter_wiring.read(stdout)


def test_record_without_a_ptat_current_fails():
    with pytest.raises(WiringError, match="no PTAT current at tt_27"):
        emitter_wiring.ptat_current({"corners": {}}, "tt_27")
    with pytest.raises(WiringError, match="not positive"):
        emitter_wiring.ptat_current({"corners": {"tt_27": {"ptat_ua": 0.0}}}, "tt_27")


def test_command_fails_without_its_record(tmp_path):
    assert emitter_wiring.main(["--record", str(tmp_path / "absent.json")]) == 1
