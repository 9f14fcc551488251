import shutil
import subprocess
from pathlib import Path

import pytest

from veegrid.analysis.figures import FigureError, agreement, read_printed

ROOT = Path(__file__).resolve().parent.parent
RUN_LOG = ROOT / "build/signoff/dac10_ci.sim.rout/spec/rout/tt_27/run.log"
TOLERANCE = 0.25


def test_extracted_rout_matches_hand_product():
    # rout_mohm is dI/dV of the extracted cell; hand_mohm is (gm3 + gmbs3) ro3 (gm2 + gmbs2) ro2 ro1
    # from replicas held at the cell's own node voltages
    assert shutil.which("signoff"), "signoff is not on PATH"
    result = subprocess.run(["signoff", "sim", "signoff/dac10_ci.toml", "rout", "--corner", "tt_27"],
                            cwd=ROOT, capture_output=True, text=True, timeout=900)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = read_printed(RUN_LOG.read_text(), ["rout_mohm", "hand_mohm"])
    ratio = agreement(figures["rout_mohm"], figures["hand_mohm"], TOLERANCE)
    assert 0.75 <= ratio <= 1.25


@pytest.mark.parametrize("measured", [2000.0, 500.0, 1251.0, 749.0])
def test_outside_tolerance_fails(measured):
    with pytest.raises(FigureError, match="outside"):
        agreement(measured, 1000.0, TOLERANCE)


@pytest.mark.parametrize("measured", [1249.0, 751.0, 1000.0])
def test_inside_tolerance_passes(measured):
    assert agreement(measured, 1000.0, TOLERANCE) == pytest.approx(measured / 1000.0)


@pytest.mark.parametrize("measured,expected", [(0.0, 1000.0), (1000.0, -1.0)])
def test_non_positive_fails(measured, expected):
    with pytest.raises(FigureError, match="positive"):
        agreement(measured, expected, TOLERANCE)


def test_reads_printed_values():
    text = "No. of Data Rows : 1\nrout_mohm = 9.768707e+02\nhand_mohm = 8.7577e+02\n"
    assert read_printed(text, ["rout_mohm", "hand_mohm"]) == {"rout_mohm": 976.8707, "hand_mohm": 875.77}


def test_missing_figure_fails():
    with pytest.raises(FigureError, match="not printed: hand_mohm"):
        read_printed("rout_mohm = 9.768707e+02\n", ["rout_mohm", "hand_mohm"])


@pytest.mark.parametrize("raw", ["nan", "9.7e+02x", "inf"])
def test_garbled_figure_fails(raw):
    with pytest.raises(FigureError):
        read_printed(f"rout_mohm = {raw}\nhand_mohm = 1\n", ["rout_mohm", "hand_mohm"])


def test_repeated_figure_fails():
    with pytest.raises(FigureError, match="more than once"):
        read_printed("hand_mohm = 1\nhand_mohm = 2\nrout_mohm = 1\n", ["rout_mohm", "hand_mohm"])


def test_missing_log_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_printed((tmp_path / "run.log").read_text(), ["rout_mohm"])
