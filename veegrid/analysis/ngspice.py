"""One batch ngspice run in a folder of its own."""

import re
import subprocess
from pathlib import Path

RUN_TIMEOUT = 300


class NgspiceError(RuntimeError):
    pass


def batch(folder, deck, timeout=RUN_TIMEOUT, harmless=None):
    """Runs deck as folder/run.sp and returns what ngspice printed on stdout, kept with stderr in
    run.out. A non-zero exit, an error line that harmless does not match, a time-out or a missing
    ngspice raise NgspiceError."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=timeout)
    except subprocess.TimeoutExpired:
        raise NgspiceError(f"{folder}: ngspice did not finish in {timeout} s") from None
    except FileNotFoundError:
        raise NgspiceError("ngspice is not on PATH") from None
    output = result.stdout + result.stderr
    (folder / "run.out").write_text(output)
    errors = [line for line in output.splitlines()
              if re.match(r"\s*error", line, re.I) and not (harmless and harmless.match(line.strip()))]
    if result.returncode != 0 or errors:
        raise NgspiceError(f"{folder}: ngspice failed; see run.out")
    return result.stdout
