"""SKY130 rules used by the drawing code, in um, named as in the PDK's design rule manual."""

GRID = 0.005

RULE = {
    "difftap.1": 0.15,    # diff width
    "difftap.2": 0.42,    # transistor width
    "difftap.3": 0.27,    # diff spacing
    "difftap.5": 0.13,    # tap spacing to the edge of diff, used for tap width
    "difftap.8": 0.18,    # nwell enclosure of p+ diff
    "difftap.9": 0.34,    # n+ diff spacing to nwell
    "difftap.10": 0.18,   # nwell enclosure of n+ tap
    "poly.1a": 0.15,      # poly width
    "poly.2": 0.21,       # poly spacing
    "poly.4": 0.075,      # poly to diff spacing
    "poly.7": 0.25,       # diff extension beyond poly (source and drain)
    "poly.8": 0.13,       # poly extension beyond diff (endcap)
    "licon.1": 0.17,      # licon size
    "licon.2": 0.17,      # licon spacing
    "licon.5c": 0.06,     # diff enclosure of licon, one pair of sides
    "licon.8a": 0.08,     # poly enclosure of licon, one pair of sides
    "licon.9": 0.11,      # poly licon to psdm
    "licon.11": 0.055,    # licon on diff to gate
    "licon.14": 0.19,     # poly licon to diff
    "psdm.5a": 0.125,     # psdm enclosure of tap
    "li.1": 0.17,         # li width
    "li.3": 0.17,         # li spacing
    "li.5": 0.08,         # li enclosure of licon, one pair of sides
    "ct.1": 0.17,         # mcon size
    "m1.1": 0.14,         # met1 width
    "m1.2": 0.14,         # met1 spacing
    "m1.5": 0.06,         # met1 enclosure of mcon, one pair of sides
    "via.1a": 0.15,       # via size
    "via.4a": 0.055,      # met1 enclosure of via
    "via.5a": 0.085,      # met1 enclosure of via, one pair of sides
    "m2.1": 0.14,         # met2 width
    "m2.2": 0.14,         # met2 spacing
    "m2.4": 0.055,        # met2 enclosure of via
    "m2.5": 0.085,        # met2 enclosure of via, one pair of sides
    "via3.4": 0.06,       # met3 enclosure of via3
    "m4.2": 0.30,         # met4 spacing
    "m4.3": 0.065,        # met4 enclosure of via3
    "capm.1": 1.0,        # capm width
    "capm.2a": 0.84,      # capm spacing
    "capm.3": 0.14,       # met3 enclosure of capm
    "capm.4": 0.14,       # capm enclosure of via3
    "via2.1a": 0.20,      # via2 size
    "via2.4": 0.04,       # met2 enclosure of via2
    "m3.1": 0.30,         # met3 width
    "m3.2": 0.30,         # met3 spacing
    "m3.4": 0.065,        # met3 enclosure of via2
}

# source and drain length for a contacted finger: licon.11 + licon.1 + licon.11, rounded up
SD_LENGTH = 0.29

# magic draws via1 with its met1 and met2 enclosure as one contact square
VIA1_DRAWN = RULE["via.1a"] + 2 * RULE["via.4a"]
VIA2_DRAWN = RULE["via2.1a"] + 2 * RULE["via2.4"]


def snap(value):
    return round(round(value / GRID) * GRID, 3)
