"""Checks that the views of a cell agree: port order, and the LEF abstract against the layout."""

import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from ..layout.rules import RULE
from . import structure

# routing layers of the LEF, by their stream layer
ROUTING = {
    "li1": structure.LAYERS["li"],
    "met1": structure.LAYERS["met1"],
    "met2": structure.LAYERS["met2"],
    "met3": structure.LAYERS["met3"],
}
SYMMETRY = {"X", "Y"}

# OBS or PIN must cover each routing layer's extent, set back this far in um
SETBACK = 1.0

# Magic's hidden abstract keeps two spacings of each layer clear round a pin inside the cell, so
# that a router can reach it; that channel is no fault
PIN_CLEARANCE = {"li1": 2 * RULE["li.3"], "met1": 2 * RULE["m1.2"], "met2": 2 * RULE["m2.2"],
                 "met3": 2 * RULE["m3.2"]}

BLOCKS = {"MACRO", "PIN", "PORT", "OBS", "END"}
_SYMBOL_PIN = re.compile(r"^B 5 .*\{(.*)\}\s*$")
_PIN_NAME = re.compile(r"(?:^|\s)name=(\S+)")


class ViewError(Exception):
    """A view that is missing or cannot be read."""


def _text(path, what):
    path = Path(path)
    if not path.is_file():
        raise ViewError(f"no {what} at {path}")
    return path.read_text()


# port order of .mag, .sym and .spice

def mag_ports(path):
    """Port names of a Magic cell in the order of their port numbers."""
    numbered = {}
    label = None
    for number, line in enumerate(_text(path, "Magic cell").splitlines(), start=1):
        words = line.split()
        if words[:1] in (["rlabel"], ["flabel"]):
            label = words[-1]
        elif words[:1] == ["port"]:
            if label is None or len(words) < 2 or not words[1].isdigit():
                raise ViewError(f"{path}, line {number}: port line without a label and a number")
            index = int(words[1])
            if index in numbered:
                raise ViewError(f"{path}, line {number}: port {index} is numbered twice")
            numbered[index] = label
            label = None
    return [numbered[index] for index in sorted(numbered)]


def symbol_pins(path):
    """Pin names of an xschem symbol, in the order of its B 5 lines."""
    pins = []
    for number, line in enumerate(_text(path, "symbol").splitlines(), start=1):
        if not line.startswith("B 5 "):
            continue
        found = _SYMBOL_PIN.match(line)
        name = _PIN_NAME.search(found.group(1)) if found else None
        if name is None:
            raise ViewError(f"{path}, line {number}: pin without a name")
        pins.append(name.group(1))
    return pins


def subckt_ports(path, cell):
    """Ports of cell's .subckt line, with its continuation lines."""
    ports = None
    for line in _text(path, "netlist").splitlines():
        words = line.split()
        if ports is not None:
            if words[:1] != ["+"]:
                return ports
            ports += words[1:]
        elif words[:2] == [".subckt", cell]:
            ports = words[2:]
    if ports is None:
        raise ViewError(f"{path} has no .subckt {cell}")
    return ports


def port_order_faults(cell, ports, build, layout=True):
    """Each view of cell whose ports are not the description's, in its order; a cell that the
    build does not draw has no .mag to hold."""
    build = Path(build)
    views = {
        "sym": symbol_pins(build / "xschem" / f"{cell}.sym"),
        "spice": subckt_ports(build / "spice" / f"{cell}.spice", cell),
    }
    if layout:
        views = {"mag": mag_ports(build / "mag" / f"{cell}.mag"), **views}
    return [f"{cell}.{view} orders its ports {' '.join(found)}, not {' '.join(ports)}"
            for view, found in views.items() if found != list(ports)]


# LEF abstract

@dataclass
class Macro:
    name: str
    symmetry: tuple = ()
    pins: dict = field(default_factory=dict)          # name -> [(layer, rect)]
    obstructions: list = field(default_factory=list)  # [(layer, rect)]
    origin: tuple = (0.0, 0.0)
    size: tuple = ()                                   # (width, height)


def _numbers(words, count, where):
    try:
        values = [float(word) for word in words]
    except ValueError:
        values = []
    if len(values) != count:
        raise ViewError(f"{where}: expected {count} numbers, found {' '.join(words)}")
    return values


def read_lef(path):
    """The macros of a LEF file, keyed by name; pins and obstructions on their layers."""
    macros = {}
    macro = pin = shapes = layer = None
    text = _text(path, "LEF")
    for number, line in enumerate(text.splitlines(), start=1):
        where = f"{path}, line {number}"
        words = line.split("#")[0].replace(";", " ; ").split()
        if not words:
            continue
        keyword = words[0]
        if keyword not in BLOCKS and words[-1] != ";":
            raise ViewError(f"{where}: statement without ;")
        if keyword not in BLOCKS:
            words = words[:-1]

        if keyword == "MACRO" and macro is None and len(words) == 2:
            macro = Macro(words[1])
        elif keyword == "PIN" and macro is not None and pin is None and len(words) == 2:
            pin = words[1]
            macro.pins.setdefault(pin, [])
        elif keyword == "PORT" and pin is not None and shapes is None:
            shapes, layer = macro.pins[pin], None
        elif keyword == "OBS" and macro is not None and pin is None and shapes is None:
            shapes, layer = macro.obstructions, None
        elif keyword == "LAYER" and shapes is not None and len(words) >= 2:
            layer = words[1]
        elif keyword == "RECT" and layer is not None:
            shapes.append((layer, tuple(_numbers(words[1:], 4, where))))
        elif keyword == "ORIGIN" and macro is not None:
            macro.origin = tuple(_numbers(words[1:], 2, where))
        elif keyword == "SIZE" and macro is not None and pin is None:
            if len(words) != 4 or words[2] != "BY":
                raise ViewError(f"{where}: expected SIZE width BY height, found {' '.join(words)}")
            macro.size = tuple(_numbers([words[1], words[3]], 2, where))
        elif keyword == "SYMMETRY" and macro is not None:
            macro.symmetry = tuple(words[1:])
        elif keyword == "END" and words[1:] == ["LIBRARY"] and macro is None:
            break
        elif keyword == "END" and len(words) == 1 and shapes is not None:
            shapes = layer = None
        elif keyword == "END" and len(words) == 2 and shapes is None and pin is not None and words[1] == pin:
            pin = None
        elif keyword == "END" and len(words) == 2 and shapes is None and pin is None and macro is not None \
                and words[1] == macro.name:
            macros[macro.name] = macro
            macro = None
        elif keyword in BLOCKS or keyword in ("LAYER", "RECT"):
            raise ViewError(f"{where}: {' '.join(words)} out of place")
    if macro is not None:
        raise ViewError(f"{path} ends inside MACRO {macro.name}")
    if not macros:
        raise ViewError(f"{path} holds no MACRO")
    return macros


def _box(rect, origin=(0.0, 0.0)):
    x0, y0, x1, y1 = (round((value + origin[index % 2]) * 1000) for index, value in enumerate(rect))
    return db.Box(x0, y0, x1, y1)


def lef_faults(macro, ports, extents, setback=SETBACK):
    """What macro lacks: a PIN for each port, SYMMETRY X Y, and OBS or PIN over each layer's extent
    set back by setback um. extents maps each routing layer in use to its (x0, y0, x1, y1) in um."""
    faults = [f"{macro.name}: no PIN with a shape for {port}" for port in ports if not macro.pins.get(port)]
    faults += [f"{macro.name}: PIN {pin} is no port" for pin in macro.pins if pin not in ports]
    if len(macro.symmetry) != len(SYMMETRY) or set(macro.symmetry) != SYMMETRY:
        stated = " ".join(macro.symmetry) or "nothing"
        faults.append(f"{macro.name}: SYMMETRY states {stated}, not X Y")

    shapes = macro.obstructions + [shape for pins in macro.pins.values() for shape in pins]
    margin = round(setback * 1000)
    for layer, extent in sorted(extents.items()):
        inside = _box(extent).enlarged(-margin, -margin)
        if inside.empty() or inside.width() <= 0 or inside.height() <= 0:
            continue
        covered = db.Region()
        for name, rect in shapes:
            if name == layer:
                covered.insert(_box(rect, macro.origin))
        clearance = round(PIN_CLEARANCE.get(layer, 0.0) * 1000)
        for pin in macro.pins.values():
            for name, rect in pin:
                if name == layer:
                    covered.insert(_box(rect, macro.origin).enlarged(clearance, clearance))
        free = db.Region(inside) - covered
        if not free.is_empty():
            faults.append(f"{macro.name}: {layer} more than {setback:g} um inside its extent is under "
                          f"no OBS or PIN at {structure.where(free)}")
    return faults


def layer_extents(gds_dir, cell):
    """Box in um of each routing layer that cell draws, its placed cells included."""
    try:
        layout, path = structure.read_gds(gds_dir, cell)
    except structure.StructureError as error:
        raise ViewError(str(error)) from None
    top = layout.cell(cell)
    if top is None:
        raise ViewError(f"{path} has no cell named {cell}")
    extents = {}
    for name, layer in ROUTING.items():
        box = structure.flat(layout, top, layer).bbox()
        if not box.empty():
            extents[name] = (box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000)
    return extents


def exported_ports(done, children):
    """Port names of each cell that the build writes a LEF for, from veegrid.build.describe.

    A core has no ports of its own, so its pins are the nets that have a met2 track."""
    ports = {name: cell.port_names() for name, (cell, drawn) in done.items() if drawn is not None}
    for placed in children.values():
        for core in placed:
            ports[core.name] = list(dict.fromkeys(net for net, _ in core.tracks))
    return ports


def committed_lef_faults(lef_dir, gds_dir, ports):
    """Faults of every LEF in lef_dir against the layout in gds_dir, and of every missing LEF."""
    files = {path.stem: path for path in sorted(Path(lef_dir).glob("*.lef"))}
    faults = [f"{name}: no LEF in {lef_dir}" for name in ports if name not in files]
    for name, path in files.items():
        if name not in ports:
            faults.append(f"{path}: no cell {name} is built")
            continue
        macro = read_lef(path).get(name)
        if macro is None:
            raise ViewError(f"{path} has no MACRO {name}")
        faults += lef_faults(macro, ports[name], layer_extents(gds_dir, name))
    return faults
