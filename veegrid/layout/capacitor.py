"""Own drawing of cap_mim_m3_1: capm over a met3 bottom plate, contacted to a met4 top plate."""

from .rules import RULE
from .tcl import Box

# magic's mimcc is the via3 cut with its met3 enclosure, so it sits this far inside capm
CONTACT_INSET = RULE["capm.4"] - RULE["via3.4"]
TOP_OVERHANG = RULE["m4.3"] - RULE["via3.4"]

# the kit's generator takes no side longer than this
LARGEST_SIDE = 30.0


def mim(layout, x, y, w, l):
    """Draws a w by l capacitor with its capm's lower left corner at (x, y); returns the top
    plate's met4. The caller draws the met3 bottom plate at least capm.3 round the capm."""
    for name, side in (("w", w), ("l", l)):
        if not RULE["capm.1"] <= side <= LARGEST_SIDE:
            raise ValueError(f"cap_mim_m3_1 {name} of {side} um lies outside {RULE['capm.1']} to {LARGEST_SIDE} um")
    plate = layout.paint("mimcap", Box(x, y, x + w, y + l))
    contact = layout.paint("mimcc", plate.grow(-CONTACT_INSET))
    return layout.paint("m4", contact.grow(TOP_OVERHANG))
