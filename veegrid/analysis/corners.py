"""Model set-up of a sign-off corner, taken from the deck that signoff writes for it."""

import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
FULL_TABLE = ROOT / "signoff" / "dac10.toml"
SHORT_FORM = ROOT / "signoff" / "dac10_ci.toml"
BENCH = "models"
SIM_TIMEOUT = 300

_FIRST = re.compile(r"^\* run at (\w+), ([\d.]+) V, (-?[\d.]+) C")
_SETUP = re.compile(r"^\.(param|include|lib|temp|option)\s+(.*)$", re.IGNORECASE)


class CornerError(RuntimeError):
    pass


def _load(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise CornerError(f"{path}: configuration not found") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise CornerError(f"{path}: not readable as TOML ({error})") from None


def corners(config=FULL_TABLE, root=ROOT):
    """The [[corner]] tables of a configuration and the files it includes, by name."""
    found = {}
    pending = [Path(config)]
    while pending:
        path = pending.pop(0)
        data = _load(path)
        for corner in data.get("corner", []):
            found[corner["name"]] = corner
        included = data.get("include", [])
        pending += [Path(root) / name for name in ([included] if isinstance(included, str) else included)]
    if not found:
        raise CornerError(f"{config}: names no corner")
    return found


def header(text, corner, where="deck"):
    """The model set-up at the head of a signoff deck: the lines before the project's own.

    Those end at the first include that does not lie in the kit. The set-up must name the
    corner's process and temperature, and every kit file it includes must exist.
    """
    lines = text.splitlines()
    if not lines:
        raise CornerError(f"{where}: empty deck")
    first = _FIRST.match(lines[0])
    if not first:
        raise CornerError(f"{where}: first line is not signoff's '* run at' line: {lines[0][:60]!r}")
    process, vdd, temp = first.group(1), float(first.group(2)), float(first.group(3))
    if process != corner["process"] or vdd != float(corner["vdd"]) or temp != float(corner["temp"]):
        raise CornerError(f"{where}: deck runs {process} at {vdd:g} V and {temp:g} C, corner {corner['name']} is "
                          f"{corner['process']} at {corner['vdd']} V and {corner['temp']} C")

    kit = Path(os.environ.get("PDK_ROOT", "/nonexistent")).resolve()
    kept = [lines[0]]
    for line in lines[1:]:
        match = _SETUP.match(line.strip())
        if not match:
            break
        kind, rest = match.group(1).lower(), match.group(2).strip()
        if kind == "include":
            path = Path(rest.strip("'\""))
            if not path.is_absolute() or kit not in path.resolve().parents:
                break
            if not path.is_file():
                raise CornerError(f"{where}: included model file {path} is missing")
        kept.append(line)

    temps = [line for line in kept if line.lower().startswith(".temp")]
    if len(temps) != 1 or float(temps[0].split()[1]) != temp:
        raise CornerError(f"{where}: the set-up needs one .temp {temp:g} line, found {temps}")
    if not any(line.lower().startswith(".include") for line in kept):
        raise CornerError(f"{where}: the set-up includes no kit model file")
    if not any("MC_MM_SWITCH" in line for line in kept):
        raise CornerError(f"{where}: the set-up does not set MC_MM_SWITCH")
    if len(kept) == len(lines):
        raise CornerError(f"{where}: the deck has no lines of the project's own after the set-up")
    return "\n".join(kept) + "\n"


def _simulate(config, corner, samples, root):
    if shutil.which("signoff") is None:
        raise CornerError("signoff is not on PATH")
    stem = Path(config).stem
    folder = Path(root) / "build" / "signoff" / f"{stem}.sim.{BENCH}" / "spec" / BENCH
    # a deck left by an earlier run must never stand in for this one
    shutil.rmtree(folder, ignore_errors=True)
    command = ["signoff", "sim", str(config), BENCH, "--corner", corner, "--schematic"]
    if samples:
        command += ["--samples", str(samples)]
    try:
        result = subprocess.run(command, cwd=root, capture_output=True, text=True, timeout=SIM_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise CornerError(f"signoff sim {BENCH} at {corner} did not finish in {SIM_TIMEOUT} s") from None
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-8:])
        raise CornerError(f"signoff sim {BENCH} at {corner} failed (exit {result.returncode}):\n{tail}")
    return folder


def _read(path, corner):
    if not path.is_file():
        raise CornerError(f"signoff wrote no deck at {path}")
    return header(path.read_text(), corner, str(path))


def corner_header(name, config=FULL_TABLE, root=ROOT):
    """Model set-up of one corner, from the deck that `signoff sim` writes for the models bench."""
    table = corners(config, root)
    if name not in table:
        raise CornerError(f"{config}: no corner {name}; corners are {', '.join(table)}")
    folder = _simulate(config, name, 0, root)
    return _read(folder / name / "run.sp", table[name])


def sample_headers(name, samples, config=SHORT_FORM, root=ROOT):
    """Model set-ups of mismatch samples 1 to samples at one corner, each with its own seed."""
    table = corners(config, root)
    if name not in table:
        raise CornerError(f"{config}: no corner {name}; corners are {', '.join(table)}")
    if samples < 1:
        raise CornerError("sample_headers needs at least one sample")
    folder = _simulate(config, name, samples, root)
    found = []
    for index in range(1, samples + 1):
        text = _read(folder / f"{name}_sample_{index}" / "run.sp", table[name])
        if not re.search(r"^\.param MC_MM_SWITCH=1\s*$", text, re.M) or f"seed={index}" not in text:
            raise CornerError(f"sample {index} at {name}: the set-up is not a mismatch draw with seed {index}")
        found.append(text)
    return found
