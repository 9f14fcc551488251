# Primitives

Every primitive is described once in Python and drawn by veegrid's own device code into Magic
Tcl, except the res_xhigh_po units of trim_ladder, which Magic's device generator draws. Each is a sign-off cell with DRC, LVS where it holds devices, extraction and LEF, and each
sits in an abutment cell that places four copies edge to edge in the orientations 0, mirrored in
x, mirrored in y and rotated by 180 degrees, with the ground rings joined in met1 across each
seam.

| cell | contents | area (um2) | abutment cell |
|---|---|---|---|
| unit_cell | cascoded unit current cell with its switch pair (doc/unit_cell.md) | 119.27 | abut_unit_cell |
| cc_mirror | bias mirror, 8 diode units for Vb1 and a two-unit stack for Vb2 | 633.48 | abut_cc_mirror |
| guard_ring | closed p-tap ring round a 10 um square | 127.69 | abut_guard_ring |
| dummy_ring | dummy units round a 2 x 2 array place, at the array's pitch | 371.63 | abut_dummy_ring |
| trim_ladder | res_xhigh_po trim ladder of R1 with its bypass switches (doc/reference.md) | 3757.1 | abut_trim_ladder |

The areas are from `signoff run signoff/dac10.toml` at commit 985a4a1, and trim_ladder's from
`signoff run signoff/dac10_ci.toml --only drc,lvs,pex,lef,rebuilt` at commit 45f74f7.

## cc_mirror

All devices of cc_mirror are units of M1's size (3.735 um by 2.465 um). The generator takes
groups of units and deals each group's pairs out from the centre of one row in turn, so every
even group has its centroid on the row's centre, and it puts the odd units of all groups in the
middle. A dummy unit, with every terminal on vss, closes each end of the row.

| group | units | terminals (d g s) | role |
|---|---|---|---|
| A | 8 | vb1 vb1 vss | diode at 80 uA, sets Vb1 |
| B | 1 | mid mid vss | lower diode of the Vb2 stack |
| C | 1 | vb2 vb2 mid | upper diode of the Vb2 stack |
| D | 2 | vss vss vss | dummies |

The row is `D A A A A B C A A A A D`. The devices sit in a core cell (cc_mirror_core), which the
top cell places as instance Xcore inside a guard ring, with the port tracks carried out over the
ring and vss tied to it.

| port | direction | function |
|---|---|---|
| vb1 | inout | 80 uA in, gate bias of the current sources out |
| vb2 | inout | 2.5 uA in, cascode bias out |
| vss | inout | ground and substrate tap |

Vb2 is two diode-connected units in series at 2.5 uA. It falls with temperature, which costs M1
margin when hot and M2 margin when cold. The rout bench prints it at every corner
(`signoff run signoff/dac10.toml` at commit 3c40401).

| corner | tt_m40 | tt_27 | tt_125 | ss_m40 | ss_125 | ff_m40 | ff_125 |
|---|---|---|---|---|---|---|---|
| Vb2 (mV) | 1537 | 1458 | 1356 | 1573 | 1394 | 1500 | 1318 |

M1 keeps at least 134 mV of margin and M2 at least 99 mV (doc/unit_cell.md), so the branch is
kept. A flatter Vb2 would need units near their zero-TC point. A one-off sweep of two stacked
units from 2 to 24 uA, run while the branch was chosen and not kept as a script, put that point
near 0.94 V a unit, so two of them do not fit in 1.45 V.

### Mirror mismatch

The ratio of one unit_cell's current to an eighth of the reference was simulated over 200
samples (seeds 1001 to 1200) at tt_27 on the tt_mm models, with both cc_mirror and unit_cell
extracted. The prediction is equation 3.5 for one unit at its overdrive, times sqrt(1 + 1/8),
because the output unit is compared with the mean of 8 diode units.

| figure | value |
|---|---|
| measured sigma of the ratio | 1.019 % |
| prediction | 1.112 % |
| measured over predicted | 0.917 |
| mean ratio | 0.984 |

The figures are from `make mirror-study` at commit a392f8a and are committed in
doc/mirror_run.json, which that command writes. A test requires agreement within 25 % and
checks that the run used the unit size now in the sizing file. The mean ratio is 1.6 % low
because the diode units sit at 0.78 V of drain voltage and the current source at about 0.47 V.
The trim absorbs that error.

## guard_ring

The guard ring is a closed band of p-tap with licon, li, mcon and met1 all round, 0.45 um wide,
placed 0.4 um outside the box it guards. Its vss label sits on the met1. The cell holds no
device, and signoff's LVS fails a schematic without a device, so the LVS rows of guard_ring and
abut_guard_ring stand on the pending list with a reason starting 'tool:'. The same ring drawing is
matched in the LVS of cc_mirror and dummy_ring, and the structure check below proves it closed
and tied to vss.

## dummy_ring

dummy_ring places dummy units at the array's pitch round a given number of array places, so
that the edge units of an array see the same surroundings as the inner ones. The pitch is one M1
as drawn plus the 0.6 um device gap, 3.645 um by 5.235 um. Gates and sources are on vss and the
drains are on their own port (drain), which the block that places the ring ties off. Each unit
has one met1 plate over its source strip and gate pad, and the drain strips run the unit's
height, so the side columns join in met1 and the top and bottom rows join on met2. The sign-off
cell surrounds a 2 x 2 place with 12 dummies, inside a guard ring.

## Structure check

`python3 -m veegrid.checks.structure` reads the GDS with the klayout module and holds every cell
on design/structure.toml to the rules below. The same list is read by `make`, which stops when a
cell that draws a guard ring, itself or through the cells it places, is missing from it or is
listed with another number of rings, so a new ringed cell can't be left out. `make check` runs
the check on every listed cell, and `python3 -m veegrid.checks.structure CELL ...` on the named
ones.

| cell | core | rings |
|---|---|---|
| unit_cell | | 1 |
| abut_unit_cell | | 4 |
| cc_mirror | cc_mirror_core | 1 |
| abut_cc_mirror | cc_mirror_core | 4 |
| guard_ring | | 1 |
| abut_guard_ring | | 4 |
| dummy_ring | dummy_ring_core | 1 |
| abut_dummy_ring | dummy_ring_core | 4 |
| trim_ladder | trim_ladder_core | 1 |
| abut_trim_ladder | trim_ladder_core | 4 |

A ring is a closed band of p-tap (tap and psdm) with a hole. Where a core is named, every
placement of the core cell, at any depth, must sit in the opening of a ring of its own, and a
plate of tap over the whole core is no ring. Every ring must meet these rules.

| rule | why |
|---|---|
| The cell holds exactly the listed number of closed p-tap rings. | An abutment cell whose copies lost their rings fails, since every copy counts. |
| No point of the ring's tap lies more than 1.0 um from a licon, and no point of the li over it more than 1.0 um from an mcon, measured as \|dx\| + \|dy\|. | Contacts on one side only leave tens of microns of tap reached through diffusion. 1.0 um keeps any point within about two squares of p+ diffusion of a contact (about 0.5 kOhm at the kit's high corner of 228 ohm/sq), small beside the substrate's spreading resistance, and leaves room over the drawn rings, whose largest distances are 0.31 um to a licon and 0.27 um to an mcon. |
| The li and met1 over the ring each close round its opening. | A gap of one grid step fails. |
| The ring's tap touches neither nwell nor dnwell. | A p-tap inside an n-well or a deep n-well contacts no substrate. |
| Every top-level pin labelled with the ring's net (vss) is on one net of drawn li and metal, and each ring's met1 is on that net. | A label alone does not join metal, and Magic would join same-named labels in extraction and hide the open from LVS. |
| Every diff, poly, capm and cap2m shape of the cell lies in the opening of a ring. | A device drawn beside the ring is not guarded, however well the ring is drawn round the core. |

A missing or short ring prints `guard ring missing` with the cell's name and the place, and any
other broken rule prints `guard ring faulty`. Both exit 1. A missing or garbled configuration or
GDS, a missing cell, a cell that places no core and a cell asked for but not listed exit 2. The
tests in tests/test_structure.py draw each broken ring as a small GDS: contacts on one side and a
contact gap 20 nm past the reach, a device outside the ring, a ring labelled vss but not joined
to the pin, rings in nwell and in dnwell, and an abutment cell with a copy that lost its ring.
tests/test_ring_list.py holds the build to the list.

The planted fault guard_removed (tests/faults/guard_removed.patch) drops the ring's shapes from
cc_mirror's top cell in a copy of the project. Its entry in signoff/dac10_ci.toml builds
cc_mirror and abut_cc_mirror and checks only those two cells, so the message comes from the ring
that it removes whichever other cells are built, and expects `guard ring missing`. The ring
round cs_array joins the check with the tiler.
