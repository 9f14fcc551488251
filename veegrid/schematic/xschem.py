"""xschem schematics and symbols for veegrid cells, and their LVS netlists."""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

VERSION = "v {xschem version=3.4.5 file_version=1.2}"
BANNER = "written by veegrid.schematic.xschem from the cell description; do not edit"
KIT_PREFIX = "sky130_fd_pr__"
PORT_SYMBOLS = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}

COLUMNS = 4
DEVICE_PITCH = 200
INSTANCE_PITCH = 400
PORT_PITCH = 40
PORT_COLUMN = -400
PIN_PITCH = 20
NETLIST_TIMEOUT = 300

_PIN = re.compile(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{([^}]*)\}", re.MULTILINE)
_NAME = re.compile(r"[^\s{}\"\\,:;]+")
_ERROR = re.compile(r"error|not found|unable to", re.IGNORECASE)
_PATH = re.compile(r"\S*/\S*")


def kit_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    return Path(root) / "sky130A" / "libs.tech" / "xschem"


def read_pins(path):
    """Pin centres of an xschem symbol, keyed by pin name, in netlist order."""
    pins = {}
    for match in _PIN.finditer(Path(path).read_text()):
        x1, y1, x2, y2 = (float(value) for value in match.group(1, 2, 3, 4))
        name = re.search(r"(?:^|\s)name=(\S+)", match.group(5))
        if name:
            pins[name.group(1)] = ((x1 + x2) / 2, (y1 + y2) / 2)
    return pins


def _num(value):
    value = float(value) + 0.0
    return str(int(value)) if value.is_integer() else repr(value)


def _check_name(kind, name):
    # braces, quotes and commas break the file format, and a colon turns a label into a bus
    if not _NAME.fullmatch(name):
        raise ValueError(f"{kind} name {name!r} cannot be used in an xschem file")


def _device_symbol(model):
    if not model.startswith(KIT_PREFIX):
        raise ValueError(f"model {model} is not a {KIT_PREFIX} device")
    short = model[len(KIT_PREFIX):]
    reference = f"sky130_fd_pr/{short}.sym"
    path = kit_folder() / reference
    if not path.is_file():
        raise ValueError(f"no kit symbol for {model} ({path})")
    return reference, short, read_pins(path)


def _label(number, x, y, offset, net):
    flip = 1 if offset > 0 else 0
    return f"C {{lab_pin.sym}} {_num(x)} {_num(y)} 0 {flip} {{name=l{number} lab={net}}}"


def write_symbol(cell, folder):
    _check_name("cell", cell.name)
    left = [port for port in cell.ports if port.direction == "in"]
    right = [port for port in cell.ports if port.direction != "in"]
    rows = max(len(left), len(right), 1)
    top = -(PIN_PITCH // 2) * (rows - 1)
    half = -top + PIN_PITCH

    # pin positions by side
    places = {}
    for side, ports in ((-1, left), (1, right)):
        for index, port in enumerate(ports):
            _check_name("port", port.name)
            places[port.name] = (side, top + PIN_PITCH * index)

    lines = [
        VERSION,
        "G {}",
        "K {type=subcircuit",
        'format="@name @pinlist @symname"',
        'template="name=x1"',
        "}",
        "V {}",
        "S {}",
        "E {}",
    ]

    # body
    lines.append(f"L 4 -60 {-half} 60 {-half} {{}}")
    lines.append(f"L 4 60 {-half} 60 {half} {{}}")
    lines.append(f"L 4 60 {half} -60 {half} {{}}")
    lines.append(f"L 4 -60 {half} -60 {-half} {{}}")
    for port in cell.ports:
        side, y = places[port.name]
        lines.append(f"L 4 {side * 80} {y} {side * 60} {y} {{}}")

    # pins, in port order so @pinlist follows cell.ports
    for port in cell.ports:
        side, y = places[port.name]
        x = side * 80
        lines.append(f"B 5 {_num(x - 2.5)} {_num(y - 2.5)} {_num(x + 2.5)} {_num(y + 2.5)} "
                     f"{{name={port.name} dir={port.direction}}}")

    # text
    for port in cell.ports:
        side, y = places[port.name]
        flip = 1 if side > 0 else 0
        lines.append(f"T {{{port.name}}} {side * 55} {y - 6} 0 {flip} 0.2 0.2 {{}}")
    lines.append(f"T {{@symname}} -60 {-half - 25} 0 0 0.25 0.25 {{}}")
    lines.append(f"T {{@name}} -60 {half + 5} 0 0 0.25 0.25 {{}}")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell.name}.sym"
    path.write_text("\n".join(lines) + "\n")
    return path


def write_schematic(cell, folder):
    _check_name("cell", cell.name)
    folder = Path(folder)
    lines = [
        VERSION,
        f"T {{{BANNER}}} {PORT_COLUMN} -160 0 0 0.3 0.3 {{}}",
        "G {}",
        "K {}",
        "V {}",
        "S {}",
        "E {}",
    ]
    labels = 0

    # ports
    for index, port in enumerate(cell.ports):
        _check_name("port", port.name)
        lines.append(f"C {{{PORT_SYMBOLS[port.direction]}}} {PORT_COLUMN} {index * PORT_PITCH} 0 0 "
                     f"{{name=p{index + 1} lab={port.name}}}")

    # devices
    symbols = {}
    for index, device in enumerate(cell.devices):
        _check_name("device", device.name)
        if device.model not in symbols:
            symbols[device.model] = _device_symbol(device.model)
        reference, short, pins = symbols[device.model]
        x = DEVICE_PITCH * (index % COLUMNS)
        y = DEVICE_PITCH * (index // COLUMNS)
        lines.append(f"C {{{reference}}} {x} {y} 0 0 {{name={device.name} W={_num(device.w)} "
                     f"L={_num(device.l)} nf={device.nf} mult=1 model={short} spiceprefix=X}}")
        for terminal, net in zip("DGSB", (device.d, device.g, device.s, device.b)):
            if terminal not in pins:
                raise ValueError(f"kit symbol {reference} has no pin {terminal}")
            _check_name("net", net)
            labels += 1
            px, py = pins[terminal]
            lines.append(_label(labels, x + px, y + py, px, net))

    # subcell instances
    subcells = {}
    for instance in cell.instances:
        if instance.cell not in subcells:
            path = folder / f"{instance.cell}.sym"
            if not path.is_file():
                raise FileNotFoundError(f"{path} is missing, write the symbol of {instance.cell} first")
            subcells[instance.cell] = read_pins(path)
    reach = max((abs(py) for pins in subcells.values() for _, py in pins.values()), default=0) + 40
    row_pitch = 2 * reach + 80
    first_row = DEVICE_PITCH * math.ceil(len(cell.devices) / COLUMNS) + reach
    for index, instance in enumerate(cell.instances):
        _check_name("instance", instance.name)
        pins = subcells[instance.cell]
        if set(instance.pins) != set(pins):
            raise ValueError(f"instance {instance.name}: pins {sorted(instance.pins)} "
                             f"do not match {instance.cell}.sym {sorted(pins)}")
        x = INSTANCE_PITCH * (index % COLUMNS)
        y = first_row + row_pitch * (index // COLUMNS)
        # X prefix as in Cell.spice()
        lines.append(f"C {{{instance.cell}.sym}} {x} {_num(y)} 0 0 {{name=X{instance.name}}}")
        for pin, (px, py) in pins.items():
            net = instance.pins[pin]
            _check_name("net", net)
            labels += 1
            lines.append(_label(labels, x + px, y + py, px, net))

    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell.name}.sch"
    path.write_text("\n".join(lines) + "\n")
    return path


def _undefined_subcircuits(text):
    defined = {match.group(1).lower()
               for match in re.finditer(r"^\.subckt\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)}
    missing = []
    for line in text.replace("\n+", " ").splitlines():
        if not line.lower().startswith("x"):
            continue
        words = [word for word in line.split()[1:] if "=" not in word]
        if not words or words[-1].startswith(KIT_PREFIX):
            continue
        if words[-1].lower() not in defined:
            missing.append(f"{line.split()[0]} calls undefined subcircuit {words[-1]}")
    return missing


def netlist(cell_name, folder, out_path):
    """Netlist folder/<cell_name>.sch with xschem into out_path, in LVS form."""
    executable = shutil.which("xschem")
    if executable is None:
        raise RuntimeError("xschem is not on PATH")
    rcfile = kit_folder() / "xschemrc"
    if not rcfile.is_file():
        raise RuntimeError(f"{rcfile} is missing")
    folder = Path(folder).resolve()
    if re.search(r"[{}\\:]", str(folder)):
        raise RuntimeError(f"{folder} cannot be put on the xschem library path")
    out_path = Path(out_path).resolve()
    out_path.parent.mkdir(parents=True, exist_ok=True)

    # a stale netlist must never pass for a fresh one
    out_path.unlink(missing_ok=True)

    # xschem looks for ~/.xschem, which a CI home does not have
    (Path.home() / ".xschem").mkdir(parents=True, exist_ok=True)

    # The cell folder is put first on the library path because a cell named like a
    # stock symbol (res, capa) would otherwise resolve to that symbol. The bespice
    # server is switched off to keep parallel runs from holding TCP ports.
    setup = "; ".join([
        "set lvs_netlist 1",
        "set bespice_listen_port {}",
        f"set XSCHEM_LIBRARY_PATH [join [list {{{folder}}} $XSCHEM_LIBRARY_PATH] :]",
    ])
    # -r keeps stdout and stderr open, otherwise xschem drops its error messages
    command = [
        executable, "-n", "-s", "-q", "-x", "-r",
        "--rcfile", str(rcfile),
        "--tcl", setup,
        "-o", str(out_path.parent),
        "-N", str(out_path),
        str(folder / f"{cell_name}.sch"),
    ]
    try:
        result = subprocess.run(command, stdin=subprocess.DEVNULL, capture_output=True,
                                text=True, timeout=NETLIST_TIMEOUT, cwd=out_path.parent)
    except subprocess.TimeoutExpired as error:
        raise RuntimeError(f"xschem did not finish netlisting {cell_name} "
                           f"in {NETLIST_TIMEOUT} s") from error
    output = result.stdout + result.stderr
    text = out_path.read_text() if out_path.is_file() else ""

    # failure checks
    problems = []
    if result.returncode != 0:
        problems.append(f"xschem exited with status {result.returncode}")
    # paths are taken out before matching because a test folder can be named after an error
    problems += [line for line in output.splitlines() if _ERROR.search(_PATH.sub("", line))]
    problems += [line for line in text.splitlines() if "IS MISSING" in line]
    if not re.search(rf"^\.subckt {re.escape(cell_name)}(\s|$)", text, re.MULTILINE | re.IGNORECASE):
        problems.append(f"no .subckt {cell_name} line in {out_path}")
    problems += _undefined_subcircuits(text)
    if problems:
        raise RuntimeError(f"xschem netlist of {cell_name} failed:\n" + "\n".join(problems)
                           + "\nxschem output:\n" + output)
    return out_path
