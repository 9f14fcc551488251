"""Own drawing of nfet_01v8 devices with contacted fingers."""

from dataclasses import dataclass

from .rules import RULE, SD_LENGTH, snap
from .tcl import Box

CONTACT = RULE["licon.1"]
CONTACT_INSET = RULE["licon.5c"]
GATE_CONTACT_GAP = 0.33      # diff edge to poly licon, above licon.14 so the li pads clear the drain li
PAD_ENCLOSURE = RULE["licon.8a"]
M1_SIDE = 0.03
M1_END = RULE["m1.5"]


@dataclass
class Terminal:
    net: str
    box: Box           # met1 that a stub may join
    side: str          # up for source and drain, down for gates


def nfet(layout, x, y, device):
    """Draws device with its diffusion's lower left corner at (x, y) and returns its terminals."""
    w = device.w / device.nf
    l = device.l
    if w < RULE["difftap.2"] or l < RULE["poly.1a"]:
        raise ValueError(f"{device.name}: finger {w} x {l} um is below the PDK minimum")

    length = device.nf * l + (device.nf + 1) * SD_LENGTH
    layout.paint("ndiff", Box(x, y, x + length, y + w))
    terminals = []

    # source and drain strips
    for index in range(device.nf + 1):
        x0 = x + index * (l + SD_LENGTH)
        cut = Box(x0 + CONTACT_INSET, y + CONTACT_INSET, x0 + CONTACT_INSET + CONTACT, y + w - CONTACT_INSET)
        layout.paint("ndc", cut)
        layout.paint("li", cut.grow(0, RULE["li.5"]))
        layout.paint("viali", cut)
        metal = layout.paint("m1", cut.grow(M1_SIDE, M1_END))
        terminals.append(Terminal(device.s if index % 2 == 0 else device.d, metal, "up"))

    # gates, joined by a poly bar under the diffusion
    pad_top = y - GATE_CONTACT_GAP + PAD_ENCLOSURE
    pad_bottom = pad_top - CONTACT - 2 * PAD_ENCLOSURE
    starts = [x + SD_LENGTH + index * (l + SD_LENGTH) for index in range(device.nf)]
    centres = [snap(start + l / 2) for start in starts]
    for start, cx in zip(starts, centres):
        layout.paint("poly", Box(start, pad_top, start + l, y + w + RULE["poly.8"]))
        cut = Box.centred(cx, pad_bottom + PAD_ENCLOSURE + CONTACT / 2, CONTACT, CONTACT)
        layout.paint("poly", cut.grow(PAD_ENCLOSURE))
        layout.paint("pc", cut)
        layout.paint("li", cut.grow(RULE["li.5"]))
        layout.paint("viali", cut)
        metal = layout.paint("m1", cut.grow(M1_SIDE, M1_END))
        terminals.append(Terminal(device.g, metal, "down"))
    if device.nf > 1:
        bar = Box(centres[0], pad_bottom, centres[-1], pad_top)
        layout.paint("poly", bar)
        # gate pads closer than li.3 would stand apart in li, so one li bar joins them
        layout.paint("li", Box(centres[0], pad_bottom + PAD_ENCLOSURE - RULE["li.5"],
                               centres[-1], pad_top - PAD_ENCLOSURE + RULE["li.5"]))
        layout.paint("m1", Box(centres[0], pad_bottom + PAD_ENCLOSURE - M1_END,
                               centres[-1], pad_top - PAD_ENCLOSURE + M1_END))

    extent = Box(x, snap(pad_bottom), x + length, y + w + RULE["poly.8"])
    return terminals, extent
