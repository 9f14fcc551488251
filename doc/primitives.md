# Primitives

Every primitive is described once in Python and drawn by veegrid's own device code into Magic
Tcl, except the res_xhigh_po units of the trim ladders and the PNPs of pnp_group, which Magic's
device generator draws. Each is a sign-off cell with DRC, LVS where it holds devices, extraction and LEF, and each
sits in an abutment cell. Those of the ringed cells place four copies edge to edge in the
orientations 0, mirrored in x, mirrored in y and rotated by 180 degrees, with the ground rings
joined in met1 across each seam. abut_bias_route places two (see bias_route below).

| cell | contents | area (um2) | abutment cell |
|---|---|---|---|
| unit_cell | cascoded unit current cell with its switch pair, described in the unit_cell document | 119.27 | abut_unit_cell |
| cc_mirror | bias mirror, 8 diode units for Vb1 and a two-unit stack for Vb2 | 633.48 | abut_cc_mirror |
| guard_ring | closed p-tap ring round a 10 um square | 127.69 | abut_guard_ring |
| dummy_ring | dummy units round a 2 x 2 array place, at the array's pitch | 371.63 | abut_dummy_ring |
| bias_decap | one 30 x 30 um cap_mim_m3_1 from vb to vss | 951.11 | abut_bias_decap |
| trim_ladder | res_xhigh_po trim ladder of R1 with its bypass switches (doc/reference.md) | 3757.1 | abut_trim_ladder |
| trim_ladder_r2 | the same ladder with R2's unit (Reference, trim_ladder_r2) | 5075.7 | abut_trim_ladder_r2 |
| pnp_group | Q1 and Q8, nine pnp_05v5 in a 3 x 3 group (Reference, pnp_group) | 470.0 | abut_pnp_group |
| bias_route | Vb on met2 between vss met2 side wires, vss met1 below and vss met3 above, one corner | 116.42 | abut_bias_route |

The areas are from `signoff run signoff/dac10.toml` at commit 985a4a1, that of bias_decap from
`signoff run signoff/dac10_ci.toml` at commit ab6701b, that of bias_route from
`signoff run signoff/dac10_ci.toml --only drc,lvs,pex,lef,rebuilt,faults` at commit 40b6a7e,
that of trim_ladder from `signoff run signoff/dac10_ci.toml --only drc,lvs,pex,lef,rebuilt`
at commit 45f74f7, and those of trim_ladder_r2 and pnp_group from the same command at commit
4b400c0.

Each section below shows the cell's layout, drawn by the klayout module from build/gds in the
kit's layer colours, and its schematic, drawn by xschem from build/xschem. The pictures are in
doc/pictures and come from `make pictures` at commit 4d47818.

## cc_mirror

All devices of cc_mirror are units of M1's size, W 3.735 um and L 2.465 um. The generator takes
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

![cc_mirror layout](pictures/cc_mirror_layout.png)

![cc_mirror schematic](pictures/cc_mirror_schematic.png)

Sources and drains join on met2 tracks above the row and gates on tracks below it, and a met1
strap past the row's right end joins the two tracks of each of vb1, vb2, vss and mid. The upper
tracks of the three ports run out over the ring to their pins at the cell's left edge, and the
other tracks end at the core's edge. The table lists the tracks from the top, each by its centre
above the cell's lower edge.

| net | met2 track centre y (um) | pin |
|---|---|---|
| mid | 10.545 | no |
| vss | 9.945 | yes |
| vb2 | 9.345 | yes |
| vb1 | 8.745 | yes |
| vb1 | 3.400 | no |
| vb2 | 2.800 | no |
| vss | 2.200 | no |
| mid | 1.600 | no |

Vb2 is two diode-connected units in series at 2.5 uA. It falls with temperature, which costs M1
margin when hot and M2 margin when cold. The rout bench prints it at every corner
(`signoff run signoff/dac10.toml` at commit 3c40401).

| corner | tt_m40 | tt_27 | tt_125 | ss_m40 | ss_125 | ff_m40 | ff_125 |
|---|---|---|---|---|---|---|---|
| Vb2 (mV) | 1537 | 1458 | 1356 | 1573 | 1394 | 1500 | 1318 |

M1 keeps at least 134 mV of margin and M2 at least 99 mV (unit_cell, Output resistance), so
the branch is kept. A flatter Vb2 would need units near their zero-TC point. A one-off sweep of
two stacked units from 2 to 24 uA, run while the branch was chosen and not kept as a script, put
that point near 0.94 V a unit, so two of them do not fit in 1.45 V.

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

The guard ring is a closed band of p-tap with licon, li, mcon and met1 all round, 0.45 um wide.
Its opening lies 0.4 um outside the devices and tracks of unit_cell and 0.4 um outside the core
cell of cc_mirror and dummy_ring, and in the guard_ring cell the opening is the empty 10 um
square. Its vss label sits on the met1 of the ring's left side, halfway up, and the cell draws
no met2. The cell holds no device, and signoff's LVS fails a schematic without a device, so the
LVS rows of guard_ring and abut_guard_ring stand on the pending list with a reason starting
'tool:'. The same ring drawing is matched in the LVS of unit_cell, cc_mirror and dummy_ring, and
the structure check below proves it closed and tied to vss.

![guard_ring layout](pictures/guard_ring_layout.png)

![guard_ring schematic](pictures/guard_ring_schematic.png)

## dummy_ring

dummy_ring places dummy units at the array's pitch round a given number of array places, so
that the edge units of an array see the same surroundings as the inner ones. The pitch is one M1
as drawn plus the 0.6 um device gap, 3.645 um by 5.045 um. Gates and sources are on vss and the
drains are on their own port (drain), which the block that places the ring ties off. Each unit
has one met1 plate over its source strip and gate pad, and the drain strips run the unit's
height, so the side columns join in met1 and the top and bottom rows join on met2. The sign-off
cell surrounds a 2 x 2 place with 12 dummies, inside a guard ring.

![dummy_ring layout](pictures/dummy_ring_layout.png)

![dummy_ring schematic](pictures/dummy_ring_schematic.png)

The vss and drain tracks over the bottom row run out over the ring to the pins at the cell's
left edge. The top row carries a second vss and drain pair in the same order, which ends at the
core's edge.

| net | met2 track centre y (um) | pin |
|---|---|---|
| drain | 4.330 | yes |
| vss | 2.815 | yes |

## Structure check

`python3 -m veegrid.checks.structure` reads the GDS with the klayout module and holds every cell
on design/structure.toml to the rules below. The file lists ringed cells as [[ring]] entries and
cells with shielded routes as [[shield]] entries. The same list is read by `make`, which stops
when a cell that draws a guard ring or a shielded route, itself or through the cells it places,
is missing from it, is listed with another number of rings, or is listed with a shield that it
does not draw, so a new ringed or shielded cell can't be left out. `make check` runs the check on
every listed cell, and `python3 -m veegrid.checks.structure CELL ...` on the named ones, from
both lists.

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
| trim_ladder_r2 | trim_ladder_r2_core | 1 |
| abut_trim_ladder_r2 | trim_ladder_r2_core | 4 |
| pnp_group | pnp_group_core | 1 |
| abut_pnp_group | pnp_group_core | 4 |
| cs_array | cs_array_core | 1 |
| abut_cs_array | cs_array_core | 2 |
| switch_msb | | 2 |
| switch_bit0 | | 2 |
| switch_bit1 | | 2 |
| switch_bit2 | | 2 |
| switch_bit3 | | 2 |
| decoder | | 1 |
| switch_matrix | | 135 at SEG 6 (43, 73 and 261 at SEG 4, 5 and 7) |
| ref80u | inner pnp_group_core | 7 |
| abut_ref80u | inner pnp_group_core | 28 |

A ring is a closed band of p-tap (tap and psdm) with a hole. Where a core is named, every
placement of the core cell, at any depth, must sit in the opening of a ring of its own, and a
plate of tap over the whole core is no ring. An entry may name an inner cell instead, whose own
taps belong to kit devices and are left out when rings are counted. ref80u names pnp_group_core,
whose PNPs each bring a p-tap collector ring, and its count is its own ring and the p-tap rings of
its parts: pnp_group's, the three ladders' and the two nfet rows'. The pfet rows' n-tap rings tie
their wells and are no guard rings. A [[shield]] entry may name a list of cores, as switch_matrix
does with the cores of its switch cells, and an entry with a seg list holds at those SEG only.
Every ring must meet these rules.

| rule | why |
|---|---|
| The cell holds exactly the listed number of closed p-tap rings. | An abutment cell whose copies lost their rings fails, since every copy counts. |
| No point of the ring's tap lies more than 1.0 um from a licon, and no point of the li over it more than 1.0 um from an mcon, measured as \|dx\| + \|dy\|. | Contacts on one side only leave tens of microns of tap reached through diffusion. 1.0 um keeps any point within about two squares of p+ diffusion of a contact (about 0.5 kOhm at the kit's high corner of 228 ohm/sq), small beside the substrate's spreading resistance, and leaves room over the drawn rings, whose largest distances are 0.30 um to a licon and 0.26 um to an mcon. |
| The li and met1 over the ring each close round its opening. | A gap of one grid step fails. |
| The ring's tap touches neither nwell nor dnwell. | A p-tap inside an n-well or a deep n-well contacts no substrate. |
| Every top-level pin labelled with the ring's net (vss), from li up to met5, is on one net of drawn li, metal and vias, and each ring's met1 is on that net. | A label alone does not join metal, and Magic would join same-named labels in extraction and hide the open from LVS. |
| Every diff, poly, capm and cap2m shape of the cell lies in the opening of a ring. | A device drawn beside the ring is not guarded, however well the ring is drawn round the core. |

A missing or short ring prints `guard ring missing` with the cell's name and the place, and any
other broken rule prints `guard ring faulty`. Both exit 1. A missing or garbled configuration or
GDS, a missing cell, a cell that places no core and a cell asked for but not listed exit 2. The
tests in tests/test_structure.py draw each broken ring as a small GDS: contacts on one side and a
contact gap 20 nm past the reach, a device outside the ring, a ring labelled vss but not joined
to the pin, a met5 pin whose via4 is missing, rings in nwell and in dnwell, and an abutment cell
with a copy that lost its ring. tests/test_ring_list.py holds the build to the list.

The planted fault guard_removed (tests/faults/guard_removed.patch) drops the ring's shapes from
cc_mirror's top cell in a copy of the project. Its entry in signoff/dac10_ci.toml builds
cc_mirror and abut_cc_mirror and checks only those two cells, so the message comes from the ring
that it removes whichever other cells are built, and expects `guard ring missing`. The planted
fault guard_removed_array (tests/faults/guard_removed_array.patch) does the same to cs_array's
top cell, and its entry builds and checks only cs_array and abut_cs_array.

### Shields

A [[shield]] entry names a cell, the net that it routes shielded and the net of the shield, and
may name a core, where the net is spread to its loads and the shield is not held.

| cell | core | net | ground |
|---|---|---|---|
| bias_route | | vb | vss |
| abut_bias_route | | vb | vss |
| cs_array | cs_array_core | vb1 | vss |
| abut_cs_array | cs_array_core | vb1_0, vb1_1 | vss |
| switch_msb | switch_msb_core | vb2 | vss |
| switch_bit0 | switch_bit0_core | vb2 | vss |
| switch_bit1 | switch_bit1_core | vb2 | vss |
| switch_bit2 | switch_bit2_core | vb2 | vss |
| switch_bit3 | switch_bit3_core | vb2 | vss |

Every met2 shape of the net outside the core's placements must have the ground's met2 within
0.4 um on both sides, and the ground's met1 below and met3 above out to 0.54 um past each of its
edges, along its whole length except at ends on the cell's outline, where the route goes on in
the cell abutted there, and at the core's edge. 0.4 um is
just under 0.42 um, a met2 wire of minimum width (m2.1) with the minimum space (m2.2) on both
sides, so no other met2 wire fits between the bias wire and its side wire, and 0.54 um is that
gap plus a side wire of minimum width, so the plates close over the gap and the side wire.

The ground counts only through drawn metal to a top-level pin of the ground, so a shield that
carries no vss pin, or whose side wires have no vias to the plates, is missing. A break in a
side wire fails even where it is narrower than the gap. A shield that is missing anywhere prints
`bias shield missing` with the cell and the span of the place, and a net without a pin or
without met2, pins of one name on separate nets, or a bias wire joined to its ground print `bias
shield faulty`. Both exit 1. tests/test_shield.py draws each broken shield as a small GDS: a gap
of one grid step in the side wire, the met1 and the met3, a side wire 5 nm past 0.4 um, plates 5
nm short of 0.54 um, side wires on met1, the upper plate on met4, side wires without vias, a
shield labelled vdd, a bias wire joined to its shield, one on met3 alone, one that runs past its
shield and one that runs along the outline. A bare wire that goes on inside a named core passes,
and fails when the core is not named or when 5 nm of it lie outside the core. It also checks the
route as veegrid.layout.route draws it, straight and with its corner.
tests/test_ring_list.py holds the build to the shield list as well.

The planted fault shield_removed (tests/faults/shield_removed.patch) leaves the shield out of
every shielded route in a copy of the project. Its entry in signoff/dac10_ci.toml builds
bias_route and abut_bias_route, checks only those two cells and expects `bias shield missing`.

## bias_decap

bias_decap is one tile of the decoupling on Vb1 and Vb2. It holds a single cap_mim_m3_1 of
30 um by 30 um (bias_decap.cap_w_um and cap_l_um in the sizing file). The top plate, capm
contacted through via3 to met4, is on vb, and the met3 bottom plate is on vss, so the plate
that loads the substrate sits on ground. The top plate is the capacitor's c0 pin, which is the
terminal Magic's extraction writes first. The bottom plate fills the tile, so abutted tiles
share one vss plate, and the capm sits 0.42 um inside the tile's edge, so two tiles meet
capm.2a in every orientation. The tile is 30.84 um square. It draws no guard ring, since it
holds no device in the substrate.

| port | direction | layer | function |
|---|---|---|---|
| vb | inout | met4, the whole top plate | bias net |
| vss | inout | met3, along the bottom edge | ground, the whole bottom plate |

Wiring on met5 over the tile couples straight into vb. The LEF covers met4 with the vb pin and
obstructions, and decoder lines must not cross the tile on met5.

### Size

The thesis, section 7.4, traces its HD2 to decoder outputs that couple into the bias node. With
x[n] of the N thermometer outputs high, each coupling C/N, equation 7.5 gives an output of
I x - k x^2 with k = g_m V_H C / (N C_bias). A full-scale sine, x = N/2 (1 + sin wt), then has

    HD2 = (g_m / I) V_H C / (4 C_bias) = V_H C / (2 V_ov C_bias)

with g_m / I = 2 / V_ov for the source device at its 0.25 V overdrive (overdrive.source_v) and
V_H the 1.8 V supply. The target is HD2 at or below -80 dBc, 20 dB under the 60 dB of the
specification's sfdr_stretch row.

The coupling C is an estimate, because neither the bias route nor the switch matrix is drawn
yet. The bias route keeps Vb inside vss met2, met1 and met3, so decoder outputs can reach it
only where it leaves the shield for a tap. The estimate takes those places together as 5 um of
Vb met2 beside decoder outputs at the minimum met2 spacing of 0.14 um
(bias_decap.decoder_run_um). Magic extracts a met2 sidewall rule with coefficient c and offset
d as c / (s + d) per um at spacing s. The kit's tech file has three such rules, for nominal,
low and high wiring capacitance, and the largest at 0.14 um, 143.6 aF/um from 40.2 aF and
0.14 um, is taken. The estimate is therefore 0.718 fF, and C_bias must be at least 25.84 pF.
The coupling bench, which reads the coupling from the extracted dac10, replaces the estimate,
and the tile count scales with the figure it reports.

The tiles are counted at the kit's low capacitor corner (camimc 1.778 fF/um2, cpmimc
0.03 fF/um), where a tile is 1603.8 fF, against 1822.8 fF at the typical corner (2.00 fF/um2
and 0.19 fF/um).

| tiles on each bias net | corner | C_bias (pF) | HD2 (dBc) |
|---|---|---|---|
| 17 | typical | 30.99 | -81.6 |
| 17 | low | 27.26 | -80.5 |
| 16 | low | 25.66 | -79.9 |

The figures are from `python3 -m veegrid.analysis.decap` at commit 56d9b29, and
tests/test_bias_decap.py holds the sizing file's 17 tiles (bias_decap.tiles) to the target
and 16 tiles to a miss. Seventeen tiles take 16169 um2 on each net. The gate capacitance of
the 1024 source devices on Vb1 and the conductance of the mirror's diode both shrink the step
on the bias node and are left out, so the prediction is an upper bound. Vb2 reaches the
current only through the cascode, which makes it far less sensitive, and it gets the same
count.

### Extracted tile

tests/test_bias_decap.py runs `signoff extract signoff/dac10_ci.toml bias_decap`, measures
the capacitance from vb to vss of build/extracted/bias_decap.spice in an ngspice AC run at
1 MHz on the tt models, and holds it within 10 % of camimc W L + cpmimc 2 (W + L) at the
typical corner, read from the kit's model file. A netlist 10 % off in either direction, a
missing one, one cut off before .ends and one with a width that is no number all fail.

| figure | value |
|---|---|
| measured, vb to vss | 1900.8 fF |
| hand, 30 um by 30 um | 1822.8 fF |
| measured over hand | 1.043 |

The figures are from `signoff extract signoff/dac10_ci.toml bias_decap` and
`python3 -m veegrid.analysis.decap` at commit 56d9b29. The device is 1818.0 fF in the tt
models, which add 0.15 um to W and to L and have no perimeter term. Magic adds 78.6 fF of
met4 to met3 overlap over the plate and 4.1 fF from vb to the substrate. In silicon the capm
screens met4 from met3, so that overlap is extraction's and makes the extracted tile read
about 4 % high.

signoff's LVS tells the plates apart. A one-off run with c0 and c1 swapped in the schematic,
not kept as a test, failed with the top and bottom plates on the wrong ports.

abut_bias_decap places the tile four times in the orientations 0, mirrored in x, mirrored in y
and 180, and is clean in DRC, LVS, extraction and LEF (`signoff run signoff/dac10_ci.toml
--only drc,lvs,pex,lef,rebuilt` at commit 56d9b29). Each copy keeps its own vb port, and the
four bottom plates join into one vss plate.

## bias_route

bias_route carries a bias voltage on met2 between two vss met2 side wires, over a vss met1 plate
and under a vss met3 plate. veegrid.layout.route draws it from a length and, where it turns one
corner, the length after a left turn. Its sizes are design choices in the [bias_route] table of
design/dac10.toml.

| part | width (um) | reason |
|---|---|---|
| bias wire | 0.30 | the width of the cells' met2 tracks |
| gap to each side wire | 0.30 | inside the structure check's 0.4 um |
| side wire | 0.34 | holds a via2 with 0.025 um of met3 round it inside the plates' edge (met3.4) |
| met1 and met3 plates | 1.58 | flush with the side wires' outer edges, 0.64 um past the bias wire |

Vias alternate via1 and via2 every 0.5 um along each side wire, from 0.5 um inside its ends, so
the plates and the side wires are one net.

| port | direction | function |
|---|---|---|
| vb | inout | the bias voltage, labelled on met2 at the route's first end |
| vss | inout | the shield, labelled on met3 at the route's first end |

The sign-off cell turns its corner with legs of 10 um, and its ends lie on its top and right
sides. abut_bias_route joins it end to end with its mirror image in x, so the join and both
corners are drawn, and both open ends stay on the top side, where the pins are. The legs are
equal, so a join on the other leg is the same drawing transposed. Four copies placed as in the
other abutment cells would close the route into a loop, with no end on the outline for the vb
pin. The cell holds no device, and signoff's LVS fails both cells with 'the schematic holds no
device', as it fails guard_ring. Their DRC, extraction and LEF pass, and the structure check
proves the shield.

### Coupling through the shield

Two test cells put an aggressor met2 wire, 0.3 um wide and 20 um long, beside a straight route of
the same length, 0.3 um outside the shield's edge. coupling_shielded holds the whole route, and
coupling_bare the bias wire alone, with the aggressor where it was, 0.94 um from the bias wire.
Magic extracted both with every coupling capacitor kept (`ext2spice cthresh 0`).

| figure | value |
|---|---|
| aggressor to Vb, bare | 0.806 fF |
| aggressor to Vb, shielded | 0 (no capacitor in the netlist) |
| shielded over bare | 0 |
| Vb to vss, shielded | 6.35 fF |

The figures are from `make shield-study` at commit 40b6a7e and are committed in
doc/shield_run.json, which that command writes. The bare figure is the hand estimate from the
kit's met2 sidewall coefficient in its Magic tech file, 50 aF for each um of length over the
space plus 0.3 um, which gives 50 x 20 / (0.94 + 0.3) aF = 0.806 fF. A test holds the committed
figure within 20 % of that estimate, holds the shielded figure below 1 % of the bare one, and
checks that the run used the route now in the sizing file. In Magic's extraction the side wire
takes all of the aggressor's sidewall coupling, and no capacitor joins the aggressor to Vb. Field
that reaches past the side wire is not in that model, and no field solver was run. The shield
adds 6.35 fF from Vb to vss over the 20 um, which adds to the bias decoupling.
