"""Cell descriptions shared by the schematic and layout writers."""

from dataclasses import dataclass, field

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"


@dataclass(frozen=True)
class Port:
    name: str
    direction: str  # in, out, inout

    def __post_init__(self):
        if self.direction not in ("in", "out", "inout"):
            raise ValueError(f"port {self.name}: unknown direction {self.direction!r}")


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    w: float
    l: float
    d: str
    g: str
    s: str
    b: str
    nf: int = 1

    def __post_init__(self):
        if self.w <= 0 or self.l <= 0 or self.nf < 1:
            raise ValueError(f"device {self.name}: w, l and nf must be positive")


@dataclass(frozen=True)
class Passive:
    """A kit resistor or capacitor: pins as (symbol pin, net) in the kit symbol's order."""

    name: str
    model: str
    pins: tuple
    params: tuple = ()   # (name, value) in the order the LVS netlist writes them

    def __post_init__(self):
        if not self.pins:
            raise ValueError(f"passive {self.name}: no pins")
        for name, value in self.params:
            if not isinstance(value, (int, float)) or isinstance(value, bool) or value <= 0:
                raise ValueError(f"passive {self.name}: {name} must be a positive number")


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    pins: dict  # subcell port -> net


@dataclass
class Cell:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    instances: list = field(default_factory=list)
    passives: list = field(default_factory=list)
    grid: int = 0    # devices per row of a plain labelled grid in the schematic; 0 draws stacks
    places: list = field(default_factory=list)   # (column, row) of each instance in the schematic

    def port_names(self):
        return [port.name for port in self.ports]

    def nets(self):
        names = list(self.port_names())
        for device in self.devices:
            for net in (device.d, device.g, device.s, device.b):
                if net not in names:
                    names.append(net)
        for instance in self.instances:
            for net in instance.pins.values():
                if net not in names:
                    names.append(net)
        for passive in self.passives:
            for _, net in passive.pins:
                if net not in names:
                    names.append(net)
        return names

    def spice(self, library=None):
        """Plain SPICE subcircuit, used by tests and as the reference for xschem's netlist."""
        lines = [f".subckt {self.name} {' '.join(self.port_names())}"]
        for device in self.devices:
            lines.append(
                f"X{device.name} {device.d} {device.g} {device.s} {device.b} {device.model} "
                f"w={device.w:g} l={device.l:g} nf={device.nf}"
            )
        for passive in self.passives:
            nets = " ".join(net for _, net in passive.pins)
            values = " ".join(f"{name}={value:g}" for name, value in passive.params)
            lines.append(f"X{passive.name} {nets} {passive.model} {values}".rstrip())
        for instance in self.instances:
            order = library[instance.cell].port_names() if library else list(instance.pins)
            nets = " ".join(instance.pins[port] for port in order)
            lines.append(f"X{instance.name} {nets} {instance.cell}")
        lines.append(".ends")
        return "\n".join(lines) + "\n"
