"""Writes Magic Tcl that draws one cell and saves its .mag, GDS and LEF."""

from dataclasses import dataclass, field

from .rules import snap


PORT_CLASS = {"in": "input", "out": "output", "inout": "inout"}

# the abutment cells place every primitive mirrored in x, in y and in both
LEF_SYMMETRY = "X Y"

# Magic's generator places the kit's own cell for these fixed layouts, read from the kit's
# folder; writing it back would overwrite the kit, so only the cells it draws anew are written
FIXED_DEVICES = ("sky130_fd_pr__pnp_05v5_W3p40L3p40", "sky130_fd_pr__pnp_05v5_W0p68L0p68")


@dataclass
class Box:
    x0: float
    y0: float
    x1: float
    y1: float

    def __post_init__(self):
        self.x0, self.x1 = sorted((snap(self.x0), snap(self.x1)))
        self.y0, self.y1 = sorted((snap(self.y0), snap(self.y1)))

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    @property
    def cx(self):
        return (self.x0 + self.x1) / 2

    @property
    def cy(self):
        return (self.y0 + self.y1) / 2

    @classmethod
    def centred(cls, cx, cy, width, height):
        """A box of exactly width x height whose lower left corner is snapped near (cx, cy)."""
        x0, y0 = snap(cx - width / 2), snap(cy - height / 2)
        return cls(x0, y0, x0 + width, y0 + height)

    def grow(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def moved(self, dx, dy):
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def magic(self):
        return f"{self.x0:.3f}um {self.y0:.3f}um {self.x1:.3f}um {self.y1:.3f}um"


@dataclass
class Placement:
    cell: str
    name: str
    x: float
    y: float
    orientation: str  # magic getcell orientation: 0, h, v, 180


@dataclass
class Generated:
    """A device that one of Magic's sky130 generators draws, its lower left corner at (x, y)."""
    generator: str
    name: str
    parameters: tuple   # (name, value)
    x: float
    y: float


@dataclass
class Layout:
    name: str
    shapes: list = field(default_factory=list)       # (layer, Box)
    labels: list = field(default_factory=list)       # (text, layer, Box, direction, use)
    placements: list = field(default_factory=list)
    boundary: Box = None
    ring: Box = None          # outer edge of the ground ring's met1
    ring_band: float = 0.0
    tracks: dict = field(default_factory=dict)   # (net, side) -> met2 track, for an enclosing cell
    shields: list = field(default_factory=list)  # nets that the cell itself routes shielded
    generated: list = field(default_factory=list)

    def paint(self, layer, box):
        if box.width <= 0 or box.height <= 0:
            raise ValueError(f"{self.name}: empty {layer} box {box}")
        self.shapes.append((layer, box))
        return box

    def port(self, text, layer, box, direction="inout", use="signal"):
        self.labels.append((text, layer, box, direction, use))

    def place(self, cell, name, x, y, orientation="0"):
        self.placements.append(Placement(cell, name, snap(x), snap(y), orientation))

    def generate(self, generator, name, parameters, x, y):
        self.generated.append(Generated(generator, name, tuple(parameters), snap(x), snap(y)))

    def translate(self, dx, dy):
        self.shapes = [(layer, box.moved(dx, dy)) for layer, box in self.shapes]
        self.labels = [(text, layer, box.moved(dx, dy), *rest) for text, layer, box, *rest in self.labels]
        for placement in self.placements:
            placement.x, placement.y = snap(placement.x + dx), snap(placement.y + dy)
        for device in self.generated:
            device.x, device.y = snap(device.x + dx), snap(device.y + dy)
        if self.boundary is not None:
            self.boundary = self.boundary.moved(dx, dy)
        if self.ring is not None:
            self.ring = self.ring.moved(dx, dy)
        self.tracks = {key: box.moved(dx, dy) for key, box in self.tracks.items()}

    def bbox(self):
        boxes = [box for _, box in self.shapes]
        return Box(
            min(b.x0 for b in boxes), min(b.y0 for b in boxes),
            max(b.x1 for b in boxes), max(b.y1 for b in boxes),
        )

    def port_order(self, ports=None):
        """Labels in the order Magic numbers them: ports gives that order, else the drawing order."""
        if ports is None:
            return list(self.labels)
        texts = [label[0] for label in self.labels]
        if sorted(texts) != sorted(ports):
            raise ValueError(f"{self.name}: labels {' '.join(texts)} do not name each port of "
                             f"{' '.join(ports)} once")
        return sorted(self.labels, key=lambda label: ports.index(label[0]))

    def tcl(self, ports=None, gds_dir="../gds", lef_dir="../lef"):
        """Magic runs this in the .mag folder, so that cells keep their plain names."""
        lines = [
            "drc off",
            "snap internal",
            f"cellname rename (UNNAMED) {self.name}",
        ]

        for placement in self.placements:
            lines += [
                f"box {placement.x:.3f}um {placement.y:.3f}um {placement.x:.3f}um {placement.y:.3f}um",
                f"getcell {placement.cell} {placement.orientation}",
                f"identify {placement.name}",
            ]

        # one generator call for each distinct device, then copies of the cell it drew
        drawn = {}
        for device in self.generated:
            lines.append(f"box {device.x:.3f}um {device.y:.3f}um {device.x:.3f}um {device.y:.3f}um")
            key = (device.generator, device.parameters)
            if key in drawn:
                lines += [f"getcell ${drawn[key]}", f"identify {device.name}"]
                continue
            drawn[key] = f"generated{len(drawn)}"
            values = " ".join(f"{name} {value}" for name, value in device.parameters)
            lines += [f"magic::gencell sky130::{device.generator} {device.name} {values}",
                      f"set {drawn[key]} [instance list celldef {device.name}]"]

        for layer, box in self.shapes:
            lines += [f"box {box.magic()}", f"paint {layer}"]

        for index, (text, layer, box, direction, use) in enumerate(self.port_order(ports), start=1):
            lines += [
                f"box {box.magic()}",
                f"label {text} c {layer}",
                f"port {text} make {index}",
                f"port {text} class {PORT_CLASS[direction]}",
                f"port {text} use {use}",
            ]

        # OBS_BBOX stretches the obstruction of each layer that the cell itself draws out to the
        # boundary. Layers drawn only in placed cells keep the extent of their shapes.
        if self.boundary is not None:
            b = self.boundary
            lines += [f"box {b.magic()}", "property FIXED_BBOX [box values]", "property OBS_BBOX [box values]"]
        lines.append(f"property LEFsymmetry \"{LEF_SYMMETRY}\"")

        written = [f"${name}" for (generator, _), name in drawn.items() if generator not in FIXED_DEVICES]
        lines += [
            f"save {self.name}",
            # the generated devices' cells go to disk too, for the cells that place this one
            *([f"writeall force {' '.join(written)}"] if written else []),
            "drc on",
            "select top cell",
            "drc check",
            "drc catchup",
            "set errors [drc listall why]",
            f"puts \"veegrid drc {self.name} [llength $errors]\"",
            "foreach {why boxes} $errors { puts \"veegrid drc error: $why ([llength $boxes])\" }",
            f"gds write {gds_dir}/{self.name}.gds",
            # -pinonly keeps each pin to its label, so that the rest of the net is obstruction too
            f"lef write {lef_dir}/{self.name}.lef -hide -pinonly",
            "quit -noprompt",
        ]
        return "\n".join(lines) + "\n"
