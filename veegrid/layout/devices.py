"""Own drawing of nfet_01v8 and pfet_01v8 devices with contacted fingers, and the parts of the logic cells' devices."""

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


def transistor(layout, x, y, device):
    """Draws device, an nfet_01v8 or a pfet_01v8, with its diffusion's lower left corner at (x, y)
    and returns its terminals; a pfet's n-well is the caller's."""
    if device.model not in DIFFUSION:
        raise ValueError(f"{device.name}: no drawing for {device.model}")
    diff, contact = DIFFUSION[device.model]
    w = device.w / device.nf
    l = device.l
    if w < RULE["difftap.2"] or l < RULE["poly.1a"]:
        raise ValueError(f"{device.name}: finger {w} x {l} um is below the PDK minimum")

    length = device.nf * l + (device.nf + 1) * SD_LENGTH
    layout.paint(diff, Box(x, y, x + length, y + w))
    terminals = []

    # source and drain strips
    for index in range(device.nf + 1):
        x0 = x + index * (l + SD_LENGTH)
        cut = Box(x0 + CONTACT_INSET, y + CONTACT_INSET, x0 + CONTACT_INSET + CONTACT, y + w - CONTACT_INSET)
        layout.paint(contact, cut)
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


# diffusion and contact layers of each device and tap, by kit model and by the net a tap ties
DIFFUSION = {"sky130_fd_pr__nfet_01v8": ("ndiff", "ndc"), "sky130_fd_pr__pfet_01v8": ("pdiff", "pdc")}
TAP = {"p": ("psd", "psc"), "n": ("nsd", "nsc")}
TAP_ENCLOSURE = 0.12         # tap and li around a strip of tap contacts, above licon.5 and li.5
PAD_SIDE = 0.05              # poly enclosure of a poly licon on the sides without licon.8a


def diffusion(layout, model, box):
    """Source and drain diffusion of model over box; gates are poly drawn across it."""
    if model not in DIFFUSION:
        raise ValueError(f"no own drawing of {model}")
    return layout.paint(DIFFUSION[model][0], box)


def contact_strip(layout, model, cx, y0, y1):
    """One column of source or drain contacts centred on cx over the diffusion from y0 to y1;
    returns its li."""
    cut = Box(cx - CONTACT / 2, y0 + CONTACT_INSET, cx + CONTACT / 2, y1 - CONTACT_INSET)
    if cut.height < CONTACT:
        raise ValueError(f"diffusion from {y0} to {y1} um is too narrow for a contact")
    layout.paint(DIFFUSION[model][1], cut)
    return layout.paint("li", cut.grow(0, RULE["li.5"]))


def gate_pad(layout, cx, cy):
    """Poly pad with its licon and li centred on (cx, cy); returns the poly pad and the li."""
    cut = Box.centred(cx, cy, CONTACT, CONTACT)
    poly = layout.paint("poly", cut.grow(PAD_SIDE, PAD_ENCLOSURE))
    layout.paint("pc", cut)
    return poly, layout.paint("li", cut.grow(0, RULE["li.5"]))


def mcon(layout, cx, cy):
    """An mcon on li and its met1 pad, with the longer enclosure (m1.5) along y."""
    cut = Box.centred(cx, cy, RULE["ct.1"], RULE["ct.1"])
    layout.paint("viali", cut)
    return layout.paint("m1", cut.grow(M1_SIDE, M1_END))


def tap_strip(layout, kind, box):
    """A tap band over box with one row of contacts along it, li over them and mcons up to met1."""
    tap, contact = TAP[kind]
    layout.paint(tap, box)
    cut = Box(box.x0 + TAP_ENCLOSURE, box.cy - CONTACT / 2, box.x1 - TAP_ENCLOSURE, box.cy + CONTACT / 2)
    layout.paint(contact, cut)
    layout.paint("viali", cut)
    return cut
