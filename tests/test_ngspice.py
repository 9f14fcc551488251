import re

import pytest

from veegrid.analysis.ngspice import NgspiceError, batch

GOOD = "* divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 1k\n.control\nop\nprint v(b)\n.endc\n.end\n"


def test_good_deck_returns_its_output(tmp_path):
    assert re.search(r"v\(b\) = 5\.0+e-01", batch(tmp_path / "run", GOOD))
    assert (tmp_path / "run" / "run.out").is_file()


def test_error_line_fails(tmp_path):
    deck = GOOD.replace("R2 b 0 1k", "R2 b 0 1k\nM1 a b 0 0 nomodel")
    with pytest.raises(NgspiceError, match="ngspice failed"):
        batch(tmp_path / "run", deck)


def test_harmless_error_line_is_let_through(tmp_path):
    deck = GOOD.replace("print v(b)", "print v(b)\necho Error: known and harmless")
    with pytest.raises(NgspiceError):
        batch(tmp_path / "first", deck)
    assert "v(b)" in batch(tmp_path / "second", deck, harmless=re.compile(r"^Error: known and harmless$"))


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(NgspiceError, match="not on PATH"):
        batch(tmp_path / "run", GOOD)


def test_time_out_fails(tmp_path):
    deck = "* slow\nV1 a 0 sin(0 1 1k)\nR1 a 0 1k\n.control\ntran 1n 10\n.endc\n.end\n"
    with pytest.raises(NgspiceError, match="did not finish in 1 s"):
        batch(tmp_path / "run", deck, timeout=1)
