# cs_array

cs_array is the current-source array of dac10. It holds 1024 units of M1, each an nfet_01v8 of
W 3.735 um and L 2.465 um (unit_cell.source_w_um and source_l_um in the sizing file) that sinks
10 uA from its owner's drain net. The units sit on a 32 by 32 grid that veegrid.blocks.tiler
places at SEG 6 (dac.thermometer_bits), inside a ring of 132 dummy units at the same pitch and
a p-tap guard ring round the dummies. One description writes the layout and the schematic, so
LVS, the array check below and the gradient analysis all read the same placement.

## Ports

| port | direction | layer and place | function |
|---|---|---|---|
| k1 to k63 | out | met3, top edge | drain of MSB cell k, 16 units |
| b0 to b3 | out | met3, top edge | drain of binary bit b, 2^b units |
| vdda | inout | met3, top edge | drain of the spare unit |
| vb1 | in | met2, top edge at the left corner, the open end of the shielded route | gate of every unit |
| vss | inout | met5 bar over the bottom dummy row, 123.93 um by 2.5 um | sources, dummies, guard ring and the vss mesh |

The symbol, the subcircuit and the .mag order their ports as the table does.

## Placement

The tiler mirrors four 16 by 16 quadrants about both axes. At SEG 6 each quadrant is an 8 by 8
grid of 2 by 2-unit blocks, MSB cell k owns the block at position k of the balanced sequence in
every quadrant, and block 0 holds the binary units and the spare. Bit 3 has two units in each
quadrant, bit 2 one, bit 1 one in quadrants 0 and 2, bit 0 one in quadrant 1, and the spare
sits in quadrant 3. Each unit's instance name in the layout, and its device name in the
schematic, carries its owner, quadrant and index as the tiler gives them (u_k17_q2_3,
u_b3_q1_0). The dummies are named MD followed by their row and column.

Every unit is the same cell, cs_array_unit, placed without mirroring at the tiler's place, so
every M1 carries its current in the same direction and only the places are mirrored. The
schematic draws the 1156 devices in a plain grid of 32 columns with a label on each pin, since
the stack drawing would set 68 stacks of 16 devices side by side.

`python3 -m veegrid.checks.array` reads build/gds/cs_array.gds back with the klayout module.
It requires the name and place of every unit to equal the tiler's to within 1 nm, every drain
net to carry exactly one port label, and the drain strip of every unit to lie on the metal of
its owner's label. LVS merges the parallel units of an owner, so it holds each owner's count of
units as a total width but not which unit sits where, and the array check holds that.
tests/test_cs_array.py moves one unit by 2 nm, swaps the names of two units, gives k2's label
the text k1, deletes a unit and offers a missing and a garbled GDS, and each of these fails.

### Sequence under the gradient model

The sequence is chosen over the block grid before anything is drawn. Mirroring about both axes
cancels the linear term of the gradient model, so the tiler balances the quadratic term alone.
Block 0 is the block whose sum of (x^2 + y^2) lies nearest the mean, and each next position goes
to the block that brings the running sum of deviations nearest zero. The gradient analysis
(veegrid.analysis.gradient) then gives the worst end-point INL over all 1024 codes and the 24
angles, with g1 and g2 of 1 % and L the array's shorter side, 116.6 um. Raster order, the MSB
cells filled row by row over the whole array, is given beside it.

| SEG | tiler's sequence (LSB) | worst angle (deg) | worst code | raster order (LSB) |
|---|---|---|---|---|
| 4 | 0.660 | 300 | 926 | 4.105 |
| 5 | 0.324 | 330 | 966 | 4.130 |
| 6 | 0.185 | 165 | 956 | 4.121 |
| 7 | 0.103 | 345 | 986 | 4.139 |

The figures are from `make gradient-study` at commit 3d86ab4 and are kept in
doc/gradient_run.json, which that command writes. The product's SEG 6 meets its target of
0.3 LSB, and raster order fails the specification's 1.0 LSB at every SEG. SEG 4 has 15 MSB
cells of 64 units, too few blocks for the running sum to stay small. The analysis reads unit
places and owners, not the GDS, here; the gradient bench of dac10 will feed it the places read
back from the layout. tests/test_gradient.py holds the analysis to a hand calculation on four
units within 1e-6, raster order above 1.0 LSB and the sequence at or below 0.3 LSB at SEG 6.

## Pitches and layers

| figure | value |
|---|---|
| unit place, one M1 as drawn plus the 0.6 um device gap | 3.645 um by 5.045 um |
| units | 32 by 32, 116.64 um by 161.44 um |
| with the dummy ring | 34 by 34 places, 123.93 um by 171.53 um |
| cell, with the vb1 spine, the guard ring and the vb1 route | 129.41 um by 173.63 um |

Every place is wired the same way. The table gives where each layer's wires lie in a place,
measured from its lower left corner.

| layer | direction | wires |
|---|---|---|
| met1 | vertical | the M1's source, drain and gate strips, with the drain strip run to 0.14 um of both place edges |
| met2 | horizontal | vb1 rail at y 0.465 um, vss rail at 0.885 um, nine slots for drain runs from 1.305 um to 4.745 um at 0.43 um |
| met3 | vertical | vss strip over the source at x 0.445 um, four drain tracks at 1.075, 1.87, 2.665 and 3.46 um |
| met4 | horizontal | vss stripe 4.445 um wide across each row |
| met5 | vertical | vss stripe 2 um wide up each column |

Units of one owner stacked in a column have their drains joined by a met1 jumper. Each such
stack joins one met2 run of its owner, and the rows of the runs are picked so that every stack
is reached with the fewest runs, spread evenly over the rows. An owner's run in a row spans its
units and its met3 track, and runs that overlap take different slots. Each owner has one met3
track, from its lowest run up to the top edge, where it is the port. At SEG 6 the 68 drain nets
take 126 runs, 536 jumpers and 68 tracks, and no row uses more than 6 of its 9 slots.

Each unit's source climbs by via1 to the vss rail, by via2 to the met3 strip, by via3 to the
met4 stripe and by via4 to the met5 stripe, so the rails, strips and stripes of met2 to met5
form the vss mesh. The dummy places carry the same stack in a cell of their own, cs_array_tie,
which lands on the dummy's met1 plate and ties the dummy's drain strip to the vss rail with a
via of its own, so LVS sees every dummy drain on vss. The met5 bar of the vss pin joins the
bottom ends of all 34 met5 stripes, so the level above can bring the current in along that
whole edge. The dummies' bottom met2 track crosses the guard ring at the left and ties it to
vss.

LU.2 requires every n-diff within 15 um of a p-tap, which the guard ring alone can't give 60 um
inside the array. Each unit therefore carries a p-tap strip under its gate pad, tied to its
source in li, and the strips of a row abut.

The vb1 rail of each row runs left over the dummy column to a met2 spine outside the dummies.
vb1 reaches the spine from the left side only, in a shielded route drawn by veegrid.layout.route
(a met2 wire between vss met2 side wires, over vss met1 and under vss met3). The route's open end
is the vb1 pin on the cell's top edge at the left corner, where the bias route of the level
above goes on. It runs down outside the guard ring, turns in over the ring at the middle row,
and ends at the core's edge, 0.6 um short of the spine, so that its side wires keep clear of it.
Its met1 plate runs on under the spine to the plate of the dummy beside it, which ties the shield
to the mesh. The structure check holds the shield up to the core's edge (design/structure.toml
names cs_array_core as the [[shield]] entry's core), and inside the core vb1 is spread bare.

## vss drop at full scale

`make vss-drop` extracts cs_array with wire resistance (parasitics = "rc" in
signoff/dac10.design.toml) and runs one DC operating point in ngspice, with the model header
that signoff writes for its tt_27 runs. Every drain port and vb1 sit on one node fed with
10.24 mA, so each unit runs as a diode at about 10 uA and a unit whose source sits higher takes
less. The drop is the highest unit source potential less the lowest. Two feeds are run. The edge feed holds every
terminal of the 132 dummies and the vss pin at 0 V, as a vss ring round the array would. The
pin feed holds only the point of the vss bar where the extraction puts the pin, which is harder
on the mesh than any strap along the bar.

| feed | unit sources (uV) | drop (uV) | spread of the MSB cells' means (uV) | largest unit off its cell's mean (uV) | INL by hand (LSB) | INL from the owner currents (LSB) |
|---|---|---|---|---|---|---|
| edge | 593.2 to 826.6 | 233.4 | 102.4 | 112.1 | 0.033 | 0.012 |
| pin | 767.0 to 1123.2 | 356.2 | 99.0 | 183.5 | 0.050 | 0.022 |

Averaged over each MSB cell's 16 units, the source potential is highest for the cells in the
middle rows and about 100 uV lower for those in the top and bottom rows, with either feed. The
places come from a one-off solve of the same netlist's resistors, not kept as a script, which
matched the ngspice run to within 1 uV.
Single units stray from their cell's mean by as much again or more, so the drop is two to three
times the spread of the cells' means.

By hand, a unit whose source sits 356.2 uV higher loses 2 x 356.2 uV / 0.25 V = 0.285 % of its
current (overdrive.source_v is 0.25 V). The drop rises from the edge to the centre like the
quadratic term of the gradient model, and the gradient analysis gives 0.176 LSB for a 1 %
quadratic term with the tiler's SEG 6 sequence. The whole drop, centre to corner, is taken as
that term's change from the centre to L/2, which overstates it, so the pin feed adds at most
0.176 x 0.285 = 0.050 LSB. The last column sums the 67 owners' simulated currents into all 1024
codes and gives their end-point INL.

A drop that adds more than 0.1 LSB by hand is a fault of the mesh, and
`python3 -m veegrid.analysis.vss_drop` exits 1 on it. Both feeds stay under it. The figures are
from `make vss-drop` at commit ff6368f and are kept in doc/cs_array_run.json, which
`python3 -m veegrid.analysis.vss_drop --record` writes. With a single met2 pin in place of the
bar, the pin feed gave 1.9 mV and 0.27 LSB by hand (`python3 -m veegrid.analysis.vss_drop` at
commit dc96f8c), which is why the pin is a bar.

## Area

cs_array.area_um2 is 22469 um2 (`signoff run signoff/dac10_ci.toml --only
drc,lvs,pex,lef,rebuilt,faults` at commit 165b37c), the figure of the array_area stretch row.
The units alone take 18830 um2, and the dummy ring, the vb1 spine and route and the guard ring
the rest.

## Other segmentations

`make SEG=4`, `make SEG=5` and `make SEG=7` build cs_array and abut_cs_array from the same tiler
at that segmentation, and any other SEG stops the build with the tiler's message. SEG 7 needs
all 9 slots in one row of block 0 and 131 tracks of the 136 that the 34 columns hold, the dummy
columns included. `make seg-variants` builds each variant, runs the array check on its GDS,
extracts it, counts the units on every drain net of the extracted netlist
(`python3 -m veegrid.checks.owners`, the code-to-cell check of the array) and runs signoff's drc
and lvs, then builds SEG 6 again.

| SEG | MSB nets, units each | binary units (b0 up) | array check | units on every drain net | drc | lvs of cs_array and abut_cs_array |
|---|---|---|---|---|---|---|
| 4 | 15 of 64 | 1, 2, 4, 8, 16, 32 | pass | pass | pass | pass |
| 5 | 31 of 32 | 1, 2, 4, 8, 16 | pass | pass | pass | pass |
| 6 | 63 of 16 | 1, 2, 4, 8 | pass | pass | pass | pass |
| 7 | 127 of 8 | 1, 2, 4 | pass | pass | pass | pass |

SEG 4, 5 and 7 are from `make seg-variants` on the tree of commit 9b13b8b, 4 min 25 s on this
machine, and SEG 6 from `signoff run signoff/dac10_ci.toml` and `python3 -m veegrid.checks.owners`
at the same commit. The area is 22469 um2 at every SEG. The variants are not in CI, because
every variant rebuilds the array in build/, which the product's checks read; the pending row
veegrid:block:seg_variants keeps the decoders and the switch matrix at those SEG.

## Abutment

abut_cs_array places two arrays side by side, the second mirrored in x, so that their right-hand
dummy edges meet and their vb1 routes face out. Met1 straps join the two guard rings across the
seam, and a met5 strap joins the two vss bars. The cell is clean in signoff's drc and passes lvs,
pex and lef.

## Build and sign-off time

The times are wall times on this machine (8 cores) at commit 165b37c, with signoff held to 2
cores. signoff prints the seconds of each check, and its checks run side by side.

| step | time |
|---|---|
| `make CELLS=cs_array`, from an empty build/ | 9.1 s |
| `make`, every cell | 22.6 s |
| signoff drc, lvs, pex and lef of cs_array alone | drc 12 s, lvs 19 s, pex 36 s, lef 1 s, 37 s in all |
| `signoff run signoff/dac10_ci.toml --only drc,lvs,pex,lef,rebuilt,faults -j 2`, every cell | drc 38 s, lvs 51 s, pex 56 s, lef 4 s, rebuilt 4 s, faults 20 s, 77 s in all |
| `python3 -m pytest -q tests` | 27.7 s |
| `make vss-drop` | 115 s |
