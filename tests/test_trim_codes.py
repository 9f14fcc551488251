"""The rout bench's trim code against the calibration table."""

import json

import pytest

from veegrid.checks import trim_codes
from veegrid.checks.trim_codes import CORNERS, TrimCodeError

TABLE = {corner: (6, 82.1) for corner in CORNERS}


def runs(**changes):
    found = {corner: (6, 82.1) for corner in CORNERS}
    found.update(changes)
    return found


def test_agreeing_runs_pass():
    assert trim_codes.faults(TABLE, runs()) == []


def test_another_code_fails():
    assert trim_codes.faults(TABLE, runs(ss_m40=(7, 82.1)))


@pytest.mark.parametrize("current,fails", [(82.1 * 1.0019, False), (82.1 * 1.0021, True), (82.1 * 0.9981, False),
                                           (82.1 * 0.9979, True)])
def test_current_just_past_the_tolerance(current, fails):
    assert bool(trim_codes.faults(TABLE, runs(ff_125=(6, current)))) == fails


def _write(folder, corner, text):
    (folder / corner).mkdir(parents=True, exist_ok=True)
    (folder / corner / "run.log").write_text(text)


def test_reads_each_corners_log(tmp_path):
    for corner in CORNERS:
        _write(tmp_path, corner, "trim_code = 6\niref_ua = 82.097\n")
    assert trim_codes.read_runs(tmp_path) == {corner: (6, 82.097) for corner in CORNERS}


@pytest.mark.parametrize("text", [None, "iref_ua = 82.097\n", "trim_code = 6\niref_ua = nan\n",
                                  "trim_code = 6.5\niref_ua = 82.097\n"])
def test_a_missing_or_garbled_log_fails(tmp_path, text):
    for corner in CORNERS:
        _write(tmp_path, corner, "trim_code = 6\niref_ua = 82.097\n")
    if text is None:
        (tmp_path / "ff_m40" / "run.log").unlink()
    else:
        _write(tmp_path, "ff_m40", text)
    with pytest.raises(TrimCodeError):
        trim_codes.read_runs(tmp_path)


def test_a_table_without_a_corner_fails(tmp_path):
    path = tmp_path / "table.json"
    path.write_text(json.dumps({"calibrations": {"tt_27": {"code": 6, "current_ua": 82.1}}}))
    with pytest.raises(TrimCodeError, match="every corner"):
        trim_codes.read_table(path)


def test_the_committed_table_reads():
    table = trim_codes.read_table()
    assert all(0 <= code < 16 and current > 0 for code, current in table.values())
