# Switch matrix

The switch matrix turns the data word into the gate drive of the switch pairs. Each MSB switch
cell holds its own row-column logic and the synchronized driver of its switch pair, and the
binary bits pass through logic of the same depth. The logic is built from four cells of
veegrid's own, an inverter, a nand2, a nor2 and a latch, drawn on nfet_01v8 and pfet_01v8 by the
library's device code. No standard cell is copied. The synchronized driver is built on the
latch, and the MSB and binary switch cells place it. The decoder block holds the row and column
decoders, the delay-matching logic of the binary bits and the clock tree, built from the inverter
and the aoi21 of the switch cells. switch_matrix places the decoder block beside a grid of MSB
switch cells and a row of binary cells, and wires them (Matrix).

## Logic cells

### Row

Every logic cell is 4.80 um tall and abuts its neighbours on shared rails. The vddd rail runs
along the top edge and the vss rail along the bottom edge, both 0.52 um of met1 across the whole
width. The cells abut side by side in either flip, and a row turned upside down above another
shares its vddd rail, or its vss rail below.

The nfets stand on a p-tap band under the vss rail, and the pfets hang from an n-tap band under
the vddd rail, in an n-well that runs from 2.01 um to the top edge. Each cell therefore ties its
own substrate and well, and no tap cell is needed between cells. The gates are vertical poly
across both kinds of device, with their contact pads between the nfets and the pfets. li joins
the sources to the tap bands and carries an output straight from its nfet drain to its pfet
drain. A net that li cannot join runs on a met1 track. One finger fits up to 0.92 um of nfet and
1.68 um of pfet, and the drawing code refuses a wider device. vddd feeds the logic alone, and
vdda stays a separate pin of dac10.

| port | cells | direction | function |
|---|---|---|---|
| a, b | inverter, nand2, nor2 | in | inputs, on li pads or a met1 track |
| y | inverter, nand2, nor2 | out | output |
| d | latch | in | data |
| clk | latch | in | clock, transparent while high |
| q, qn | latch | out | true and complement outputs |
| vddd | every cell | inout | digital supply, the top rail, n-well and n-tap |
| vss | every cell | inout | ground, the bottom rail, p-tap |

### Cells and sizes

Every device has the minimum length of 0.15 um. The unit inverter has its nfet at the minimum
transistor width of 0.42 um (difftap.2) and its pfet at twice that, which brings its rising and
falling delays within 15 % of each other at tt_27. nand2 doubles the width of its two series
nfets and nor2 that of its two series pfets, so each gate's weakest pull-down and pull-up match
the unit inverter's. The latch's pass gates and the pfets of its cross-coupled pair are at the
minimum width, and the pass gate that pulls one side low must overpower the pfet that holds it
high. The widths are in the [logic] section of design/dac10.toml.

| cell | function | devices, W / L in um | size (um) | area (um2) |
|---|---|---|---|---|
| inverter | y = not a | MN1 0.42 / 0.15, MP1 0.84 / 0.15 | 1.18 x 4.80 | 5.664 |
| nand2 | y = not (a and b) | MN1, MN2 0.84 / 0.15 in series, MP1, MP2 0.84 / 0.15 | 1.62 x 4.80 | 7.776 |
| nor2 | y = not (a or b) | MN1, MN2 0.42 / 0.15, MP1, MP2 1.68 / 0.15 in series | 1.62 x 4.80 | 7.776 |
| latch | q = d while clk is high, held while it is low | MN0 0.42 and MP0 0.84 (input inverter), MN1 and MN2 0.42 (pass gates), MN3, MN4, MP3 and MP4 0.42 (cross-coupled pair), all L 0.15 | 3.42 x 4.80 | 16.416 |

The areas are the figures of `signoff run signoff/dac10_ci.toml --only drc,lvs,pex,lef,rebuilt`
at commit 9429d4e, in which every logic cell passed DRC, LVS, extraction and LEF.

### Timing at 200 MS/s

The clock period is 5 ns. Data changes on the falling edge of clk, so the decoders have the low
half of 2.5 ns to settle before the rising edge opens the latches, and every latch then passes
its new value to its switch pair at once. The latch's delay from clk to its outputs, with the
switch's settling, must end within the high half.

The table gives the slower edge of each cell, in ps, from the 50 % crossing of its input to that
of its output. Each cell is driven by a unit inverter and loaded by four, on the netlists of
`signoff extract` with the model lines of the deck that signoff writes at each corner. The figures
are from `make logic-study` at commit 9429d4e and are kept in doc/logic_run.json, with the rising
and falling edge of each.

| corner | inverter | nand2 | nor2 | latch, clk to q | latch, clk to qn |
|---|---|---|---|---|---|
| tt_27 | 75 | 82 | 94 | 326 | 260 |
| ss_m40 | 93 | 103 | 116 | 401 | 313 |
| ss_125 | 94 | 93 | 132 | 451 | 387 |
| ff_m40 | 71 | 77 | 89 | 301 | 215 |
| ff_125 | 62 | 69 | 85 | 287 | 224 |
| sf_27 | 89 | 97 | 111 | 321 | 238 |
| fs_27 | 78 | 74 | 107 | 388 | 321 |

The slowest gate takes 132 ps, so a decoding path of four gates settles in about a fifth of the
low half. The latch takes at most 451 ps, a fifth of the high half, and its slow edge is an
output rising through the minimum pfet of the cross-coupled pair. Minimum devices meet the clock
with this margin, so the cells stay small, which keeps the decoders' area and their coupling into
the bias lines low. The same run holds every cell to its truth table at all seven corners,
including fs_27, where fast pfets fight the latch's slow pass gates.

### Latch and driver

The latch is level-sensitive and transparent while clk is high. An input inverter makes dn from
d, and two clocked nfet pass gates drive q from d and qn from dn into a cross-coupled inverter
pair, which holds both while clk is low. With clk held high, q follows d and qn its complement,
so the static bench can hold clk high and set each code through d. A 1 reaches q only if d is driven harder
than one unit inverter drives it at ff_m40 and sf_27 (Switch cells, Logic).

The latch is the front half of the thesis's synchronized driver. The driver is the latch followed
by two inverters on q and qn in the same row on the shared rails (Synchronized driver). Those
output inverters set the crossing point of the switch drive, and the latch does not change with
them.

Data must not change on the edge that closes the latch. The study moves d a quarter period after
clk falls, as the decoders' own delay would. The switch matrix must keep the path from the data
pins to each latch slower than the clock's path to it by the latch's hold time, which is not
measured yet. The decoder block's margin is counted in gates (Decoders, Clock tree and hold margin).

### Abutment row

abut_logic places the cells in three rows. The bottom row is an Euler circuit over the four
cells in both flips, 65 placements in which every ordered pair of them meets exactly once, side
by side. Above it a row upside down shares the vddd rail, and above that a row the right way up
shares the vss rail, each with every cell once in each flip. met2 straps with via1 at the left
end join the vss rails and the vddd rails of the three rows, so the cell has one net of each.
Every port of every instance is labelled on metal of its own.

signoff's own abutment check and the setting library.abuts belong to the kind cells, and dac10
is of the kind analog, for which `signoff validate` refuses library.abuts. The row is therefore
an abutment cell of the project's own, and the logic cells stay blocks (row = false), which
tie their wells inside.

### Schematics

A logic gate is drawn with its pfet network over its nfet network, vddd wired at the top and vss
at the bottom, and the output wired between them. A gate input that reaches more than one
device is wired to one trunk on the left where that touches no other net, and is otherwise
labelled at each gate. The latch draws its three inverters as gates and its two pass gates
apart.

![inverter layout](pictures/inverter_layout.png) ![inverter schematic](pictures/inverter_schematic.png)

![nand2 layout](pictures/nand2_layout.png) ![nand2 schematic](pictures/nand2_schematic.png)

![nor2 layout](pictures/nor2_layout.png) ![nor2 schematic](pictures/nor2_schematic.png)

![latch layout](pictures/latch_layout.png)

![latch schematic](pictures/latch_schematic.png)

The pictures are from `python3 -m veegrid.pictures inverter nand2 nor2 latch`, which `make
pictures` also runs, at commit 9429d4e.

### Function tests

tests/test_logic.py holds each cell to its truth table twice. veegrid.checks.logic evaluates the
LVS netlist with each transistor a conductance that grows with its gate drive, a pfet conducting
0.4 times an nfet of the same size, and reads a net below 0.3 of the supply as 0 and above 0.7
as 1. The latch's table loads each level with clk high, holds it with clk low while d takes
either value, and loads d again. The extracted cells then run in one ngspice deck at tt_27 with
the model lines of signoff's deck, and every output must lie within 10 % of the supply from its
rail. A wrong table, an undecided net, a missing or garbled netlist or deck, and a delay outside
the half period each fail.

## Synchronized driver

The driver is the synchronized driver of the thesis, section 3.2, drawn whole as one cell on the
logic row. Its front half is the latch, with the input inverter, the two clocked nfet pass gates
and the cross-coupled pair. Two output inverters follow, one on qn that drives inp and one on q
that drives inn, and these set the crossing point of the switch drive. inp and inn drive the
gates of M3 and M4 with the full 1.8 V swing, so inp is high after clk rises with d high and the
current goes to outp. The switches are nfets, so the crossing point is raised and one switch is
always on, where the thesis lowered it for its pfet switches.

| port | direction | function |
|---|---|---|
| d | in | data, sampled while clk is high and held while it is low |
| clk | in | clock |
| inp | out | gate of M3, equal to the stored d |
| inn | out | gate of M4, the complement of inp |
| vddd | inout | digital supply, the top rail, n-well and n-tap |
| vss | inout | ground, the bottom rail, p-tap |

### Sizes and layout

The latch keeps the devices and sizes of the latch cell. Each output inverter has one nfet finger
of 0.42 um and eight pfet fingers of 0.84 um, 6.72 um in all, every device at 0.15 um long. The
strong pull-up and the weak pull-down make each output rise quickly and fall slowly. The latch
adds to this, because its falling node is pulled down through a pass gate and leads its rising
node, which only the minimum keeper pfet pulls up. The sizes are in the [driver] table of
design/dac10.toml. The sizing file refuses a finger below 0.42 um and more nfet fingers than pfet
fingers, since the nfets stand under the first pfet gates.

| devices | role | W / L in um |
|---|---|---|
| MN0, MP0 | input inverter | 0.42, 0.84 / 0.15 |
| MN1, MN2 | pass gates | 0.42 / 0.15 |
| MN3, MP3, MN4, MP4 | cross-coupled pair | 0.42 / 0.15 |
| MN5a, MP5a to MP5h | output inverter on qn, drives inp | 0.42, 8 x 0.84 / 0.15 |
| MN6a, MP6a to MP6h | output inverter on q, drives inn | 0.42, 8 x 0.84 / 0.15 |

The cell is 12.34 um by 4.80 um, or 59.232 um2. The pfet fingers of the two inverters share one
diffusion and the vddd contact between them. The fingers stay at 0.84 um, the width of the
latch's input pfet, because a wider pfet pushes the gate pads below the met1 tracks of q and qn,
and a pad's jog up to the q track would then cross the qn track. The drawing code refuses
met1 of two nets that come within m1.2 of each other, and it moves a gate on where its pad,
shifted off a crossing column, would come within poly.2 of the pad before it at the same height.
The pieces of inp and inn each join on a met1 track over the pfets, which carries the pin.

![driver layout](pictures/driver_layout.png)

![driver schematic](pictures/driver_schematic.png)

The pictures are from `python3 -m veegrid.pictures driver` at commit d2708cb. The cell passes DRC,
LVS (26 devices and 6 ports), extraction (14.77 fF of wiring) and the LEF check in
`signoff run signoff/dac10_ci.toml --only drc,lvs,pex,lef,rebuilt` at the same commit.

### Crossing point

At the crossing each switch carries half of the cell's current, so the tail sits at the crossing
voltage less the gate-source voltage at half the current, instead of 1.8 V less that at the whole
current. The driver is designed for a crossing at which the tail falls by no more than 100 mV,
the cascode's saturation margin, even if both gates rested at the crossing. The designed crossing
is therefore 1.8 V less 100 mV less the fall of the switch's gate-source voltage from the whole
current to half of it. The bench takes that fall from two static copies of the switch pair, one
with one gate high and one with both, at each corner. It is 35 mV at tt_27, 31 mV at ss_m40 and
41 mV at ff_125, a little more than the 23 mV that the square law gives at the sizing file's
0.08 V switch overdrive, because the switch runs near weak inversion.

### Bench

`make driver-bench` extracts the driver and the unit inverter with `signoff extract
signoff/dac10_ci.toml`, takes the model lines of each corner from veegrid.analysis.corners, and
runs ngspice once a corner, each in its own folder under build/driver_bench with one thread.
clk and d each come from a source with 100 ps edges through two unit inverters. clk starts high,
and d changes on each falling edge of clk and is held while clk is high, as review item R15 requires. The
first rising edge after d rises and the next one after d falls give the two transitions.

The load is the MSB switch pair, two nfet_01v8 of unit_cell's M3 scaled to the MSB's 16 units,
W = 16 x 2.0 um = 32 um in 16 fingers of 2.0 um at L = 0.15 um, so each finger runs at the unit
switch's current density and overdrive. Their drains sit at the lowest output voltage of
1.2885 V and their tail draws 160 uA from an ideal source, so a moment with both switches off
shows at once as a fall of the tail.

The crossing is where the rising output meets the falling one after the 50 % point of clk at
the driver's pin. The delay runs from that point of clk to the crossing, and the skew from the
rising output's 50 % point to the falling output's, positive when the rising output leads. The
tail's fall is taken from where it stood just before the clk edge. Each output must sit within
10 % of the supply from its old rail just before the edge and from its new rail at the end of the
high half, and ngspice's own crossing time must agree with the interpolated one within 2 ps.

### Results

The figures are from `make driver-bench` at commit e1c6604 and are kept in doc/driver_run.json.

| corner | designed crossing (V) | crossing, d rises / d falls (V) | clk to crossing (ps) | skew (ps) | tail fall (mV) |
|---|---|---|---|---|---|
| tt_27 | 1.665 | 1.755 / 1.760 | 477 / 376 | 365 / 375 | 13 / 14 |
| ss_m40 | 1.669 | 1.782 / 1.785 | 618 / 475 | 441 / 455 | 11 / 11 |
| ff_125 | 1.659 | 1.742 / 1.743 | 419 / 325 | 342 / 341 | 17 / 18 |

Every crossing lies at least 83 mV above the designed one, and the tail falls by at most 18 mV.
The crossing is lowest at ff_125 and the delay longest at ss_m40, where the crossing comes 618 ps
after clk, a quarter of the high half. The transition with d rising is the slower one, since qn
falls through the pass gate from dn, one inverter behind d.

Eight fingers were chosen from the same bench run with the pfets at four and six fingers of
0.84 um (`make views` and `python3 -m veegrid.analysis.driver` with a copy of the sizing file, at
commit e1c6604). Four fingers cross at 1.598 V at ff_125 and 1.617 V at tt_27, below the designed
crossing at all three corners, and the tail falls by up to 109 mV. Six fingers cross at 1.698 V at
ff_125, 39 mV above the designed crossing. Eight keep more margin for the corners and the mismatch
that this bench does not run, for up to 56 ps more delay at tt_27.

### Hand check

The delay from clk to the rising output's 50 % point is held against a hand value built from the
logic study at the same corner. The latch's leading edge, qn falling when d rises and q falling
when d falls, is scaled by the output inverter's input width over that of four unit inverters,
(0.42 + 6.72) / (4 x 1.26) = 1.42. The unit inverter's rising delay at a fan-out of four is scaled
by the output inverter's electrical effort against that of the fan-out, (32 / 6.72) / (4 x 1.26 /
0.84) = 0.79. Each stage's delay is taken as proportional to its load, and the stages' own
parasitic delay is left out.

| corner | transition | measured (ps) | hand (ps) | measured / hand |
|---|---|---|---|---|
| tt_27 | d rises | 367 | 359 | 1.02 |
| tt_27 | d falls | 260 | 258 | 1.01 |
| ss_m40 | d rises | 464 | 416 | 1.12 |
| ss_m40 | d falls | 307 | 282 | 1.09 |
| ff_125 | d rises | 313 | 353 | 0.89 |
| ff_125 | d falls | 219 | 256 | 0.86 |

The bench fails a ratio outside 1 +- 0.25. A factor of 2 in the load or the delay, a delay taken
from the falling edge of clk, or the falling output taken for the rising one would each fall
outside it.
The runs with four and six fingers stay within 0.93 to 1.11 of the same hand value.

### Tests

tests/test_driver.py holds the measurement code to synthetic waveforms. One has a known crossing
of 1.5 V with 200 ps of skew and the rising output ahead, the other the falling output ahead with
a crossing of 0.45 V and -100 ps of skew. Outputs that never cross, a crossing after the half
period, an output that moves before the clk edge, an ngspice crossing time that disagrees, and a
missing or garbled waveform file or printed output each fail. The hand check fails a delay twice
or half its hand value, and one taken a half period late. The driver's netlist follows the
latch's table on inp and inn and fails it with the outputs swapped, and the extracted driver at
tt_27 crosses above its designed point with the rising output ahead.

### Open points

The bench runs the three corners of the short form's transient rows, without mismatch. The
crossing corners and ss_125 and ff_m40 have not been run. The latch's hold time is still not
measured (P2). In the bench d and clk reach the driver through matched inverters, and the latch
held at all three corners, which says nothing of a data path faster than the clock's.

## Switch cells

A switch cell holds the cascode M2 and the switch pair M3 and M4 of one current cell, with the
logic that steers them. The unit sources M1 stay in cs_array, and the cell's src port joins its
owner's drain net there (k1 to k63, b0 to b3). switch_msb steers the 16 units of an MSB cell, and
switch_bit0 to switch_bit3 steer the 1, 2, 4 and 8 units of the binary bits. One description in
veegrid.blocks.switch writes all five cells.

### Sizes

M2, M3 and M4 are the unit_cell's devices widened by the cell's units at the unit's lengths. Each
device then carries the unit's current density, so its gate-source voltage, and with it the
potentials of src and tail and every margin, are those of unit_cell, with the same Vb2 for every
cell. The switches have an even number of fingers, so both ends of each switch are its source and
M3 and M4 are mirror images about M2. The sizes are in the [switch_msb] and [switch_bit0] to
[switch_bit3] sections of design/dac10.toml. Besides the refusals that every key has, the build
refuses an odd number of switch fingers, a finger narrower than 0.42 um (difftap.2) and a length
under 0.15 um. The table gives the cells at the product's SEG of 6.

| cell | units | M2, W / L (um), fingers | M3 and M4, W / L (um), fingers | size (um) | area (um2) |
|---|---|---|---|---|---|
| switch_msb | 16 | 16 / 1.0, 4 | 32 / 0.15, 8 | 22.0 x 17.56 | 386.32 |
| switch_bit0 | 1 | 1 / 1.0, 1 | 2 / 0.15, 2 | 19.0 x 14.56 | 276.64 |
| switch_bit1 | 2 | 2 / 1.0, 1 | 4 / 0.15, 2 | 19.0 x 15.56 | 295.64 |
| switch_bit2 | 4 | 4 / 1.0, 1 | 8 / 0.15, 2 | 19.0 x 17.56 | 333.64 |
| switch_bit3 | 8 | 8 / 1.0, 2 | 16 / 0.15, 4 | 19.0 x 17.56 | 333.64 |

The areas are the figures of `signoff run signoff/dac10_ci.toml --only drc,lvs,pex,lef,rebuilt`
at commit 7819d4d, in which the five cells and aoi21 passed DRC, LVS, extraction, LEF and the
comparison of their committed views. The logic row, 16.9 um long with the driver, sets the
width of every cell.

### Other segmentations

An MSB cell steers 2^(10 - SEG) units, and the binary cells at a SEG are switch_bit0 to
switch_bit(9 - SEG). switch_msb keeps its name at every SEG. At the sizing file's SEG it takes
its [switch_msb] table, and at any other SEG its devices follow from the unit by the rule that
every table of the sizing file follows. Each width is the unit_cell's width times the cell's
units, at the unit's length, in the fewest fingers no wider than the widest finger of the
tables (4 um), and the switches take an even number. switch_bit4 and switch_bit5 have no table
and are sized by the same rule. tests/test_switch.py holds the rule to every table, so it gives
exactly [switch_msb] at SEG 6. The build refuses a SEG outside 4 to 7, and a cell that does not
exist at the SEG (switch_bit4 at SEG 6, switch_bit3 at SEG 7) with a message that lists the
switch cells of that SEG. `make` builds only the cells of its SEG.

| SEG | cell | units | M2, W / L (um), fingers | M3 and M4, W / L (um), fingers | size (um) | area (um2) |
|---|---|---|---|---|---|---|
| 4 | switch_msb | 64 | 64 / 1.0, 16 | 128 / 0.15, 32 | 53.28 x 17.56 | 935.60 |
| 5 | switch_msb | 32 | 32 / 1.0, 8 | 64 / 0.15, 16 | 28.88 x 17.56 | 507.13 |
| 7 | switch_msb | 8 | 8 / 1.0, 2 | 16 / 0.15, 4 | 19.0 x 17.56 | 333.64 |
| 4 and 5 | switch_bit4 | 16 | 16 / 1.0, 4 | 32 / 0.15, 8 | 22.0 x 17.56 | 386.32 |
| 4 | switch_bit5 | 32 | 32 / 1.0, 8 | 64 / 0.15, 16 | 28.88 x 17.56 | 507.13 |

design/structure.toml gives switch_bit3, switch_bit4 and switch_bit5 the segmentations at which
they exist (seg), and the structure check's full run leaves out a cell that does not exist at its
SEG, the sizing file's unless `--seg` is given. A cell named on the command line is always checked.

`make switch-variants` builds switch_msb and the binary cells past switch_bit3 at SEG 4, 5 and 7,
runs the structure check on them and `signoff run signoff/dac10_ci.toml --only drc,lvs`, then
builds SEG 6 again and removes switch_bit4 and switch_bit5 from build/. signoff checks only the
cells that its design file lists, which are those of SEG 6. Each run therefore checks switch_msb
as built at its SEG, and every other listed cell as built at SEG 6, switch_bit3 included at SEG 7,
where it does not exist. signoff does not check switch_bit4 and switch_bit5, and
`signoff extract` refuses them ("is not in library.cells and has no [[cell]] entry"). They were
checked by hand at commit 28109a7 instead, with the kit's KLayout deck (sky130A_mr.drc) and
Magic's drc(full) style on the flattened GDS, and with a flat Magic extraction matched by netgen
with the kit's sky130A_setup.tcl against the build's netlist. The same hand commands pass
switch_msb at SEG 4, which signoff passes too, and report a property error when the schematic's
switches are narrowed from 32 um to 24 um.

| SEG | cells built | structure check | signoff drc of switch_msb | signoff lvs of switch_msb | switch_bit4 and switch_bit5 by hand |
|---|---|---|---|---|---|
| 4 | switch_msb, switch_bit4, switch_bit5 | pass | pass | pass, 39 devices and 10 ports | drc clean in both decks, lvs match, 23 devices each |
| 5 | switch_msb, switch_bit4 | pass | pass | pass, 39 devices and 10 ports | drc clean in both decks, lvs match |
| 7 | switch_msb | pass | pass | pass, 39 devices and 10 ports | |

The signoff figures are from `make switch-variants` at commit 561cfaa, 230 s in all, and match
those of the same commands run one SEG at a time at commit 28109a7. At every SEG, lvs is open only
for the four cells without devices that the pending list already holds (guard_ring,
abut_guard_ring, bias_route and abut_bias_route), and every other listed cell passes drc and lvs.
The variants were not extracted or simulated, and no study of the Switch cells section has been
run on them.

### Logic

An MSB cell in row i is on when row or (previous_row and column) is high, where row is row i's
line of the row decoder and previous_row is row i-1's. The cell forms the complement, off, in
one gate, aoi21, with row on b, previous_row on a1 and column on a2, and two unit inverters in
parallel, invert_0 and invert_1, turn off into on. The driver (Synchronized driver) takes on at d
while clk is high and drives inp, the gate of M3, to the stored level and inn, the gate of M4, to
its complement. A binary cell places the
same gate and inverters with a2 tied to vddd, b tied to vss and its bit on a1, the pin that
previous_row takes in the MSB cell. The bit therefore meets the same gates, pin and loads as the
decoded MSB data, and the same delay.

While clk is high the driver's latch is written through its pass gate, and the inverters on d
must pull d high against the keeper's nfet on the other side of that pass gate. A single unit inverter loses
that fight at ff_m40 and sf_27. There d stops near 0.78 V, the latch's input inverter does not
switch, and q stays at 0.26 V. Two unit inverters in parallel write the open latch at all seven
corners of the logic study.

| port | cells | direction | function |
|---|---|---|---|
| outp, outn | all | out | drains of M3 and M4, met2 tracks across the whole cell, pins at the left edge |
| src | all | inout | source of M2, to the owner's drain net in cs_array, met2 pin at the left edge |
| vb2 | all | in | cascode bias, met2 at the open end of the shielded route on the bottom edge |
| row, previous_row, column | switch_msb | in | lines of the row and column decoders, met3 pins on the top edge |
| data | switch_bit0 to switch_bit3 | in | the binary bit, met3 pin on the top edge |
| clk | all | in | latch clock, transparent while high, met3 pin on the top edge |
| vddd | all | inout | logic supply, met2 pin on the top edge |
| vss | all | inout | ground, guard rings and shield, met3 pin at the route's end |

aoi21 is a logic cell of its own, on the row height and rails of the others. The cells of the
logic row are wired from above, and the input a of nand2 and both inputs of nor2 cannot be reached
that way. An mcon on any of those pads puts its met1 0.01 um from the met1 of the cell's output,
against the 0.14 um of m1.2. aoi21 puts each input pad under a met1 square on which a via1 lands.
The pad of b, beside the crossing column of y, stands higher than those of a1 and a2, and the
pfets are 1.05 um wide, which leaves room for that.
The nfets are twice the unit inverter's for the series pair. The widths are in the [aoi21]
section of design/dac10.toml. tests/test_switch.py holds its LVS netlist to its truth table with
the switch model of the logic cells.

| cell | function | devices, W / L in um | size (um) | area (um2) |
|---|---|---|---|---|
| aoi21 | y = not ((a1 and a2) or b) | MN1 and MN2 in series, and MN3, 0.84 / 0.15; MP1 and MP2 in parallel, in series with MP3, 1.05 / 0.15 | 2.20 x 4.80 | 10.56 |

The same test holds the extracted switch cells to their function with clk high. switch_msb drives
inp high and inn low for exactly the five of eight input codes in which row or (previous_row and
column) is high, and each binary cell drives inp to its bit. A table that swaps the rule for row or
column fails.

The open latch is checked in ngspice. `make switch-study` holds clk high on every extracted cell,
steps its row or data input through 0, 1, 0 and 1, 10 ns a step with the input changing halfway,
and requires inp within 10 % of the supply from the rail of its level at the end of each step. It
passes at the seven corners of the logic study at commit 23f81a2, and tests/test_switch.py runs it
at ff_m40 and sf_27. The steps are long because the check holds the level that the latch takes,
not the driver's speed. With 2.5 ns steps, at commit 7819d4d, the driver's deliberately slow
falling output had not reached its level 1.15 ns after the input changed at ss_m40, ss_125 and
fs_27 (inp at 0.83 V at ss_125 in switch_msb), and its timing is held by its own bench. Run on
switch_bit1 and switch_bit2 as built at commit 123eb3e, with one inverter on d, the same check
(`write_faults` of veegrid.analysis.switch) failed: both stayed low after each step to 1 at ff_m40
and at sf_27. The other cells were not run in that state, but at that commit the DC bench below
found switch_msb off at ff_m40, with d at 0.78 V. The test also drives the extracted latch from one and
from two unit inverters at ff_m40, and only two write it.

### Driver

The driver cell stands at the right end of the logic row, where the latch and two inverters stood
in for it until it was built. Its d takes on from the two inverters, its clk comes from the top
edge, and inp and inn leave the middle of its output tracks on met3. Its own bench loads it with
32 um by 0.15 um of MSB switch gate, the gate of switch_msb's M3 and M4, and switch_msb holds its
output inverters as sized there. The binary cells place the same driver on smaller switches.

### Layout

![switch_msb layout](pictures/switch_msb_layout.png)

![switch_msb schematic](pictures/switch_msb_schematic.png)

![switch_bit0 layout](pictures/switch_bit0_layout.png)

![switch_bit0 schematic](pictures/switch_bit0_schematic.png)

![aoi21 layout](pictures/aoi21_layout.png) ![aoi21 schematic](pictures/aoi21_schematic.png)

The pictures are from `python3 -m veegrid.pictures switch_msb switch_bit0 aoi21` at commit
7819d4d.

The core places M3, M2 and M4 in one row in that order. Sources and drains join on met2 tracks
above the row (outp, outn, src and tail, upwards), and each gate bar below the row takes one via
at its device's centre. A p-tap guard ring surrounds the core, and a second one the logic row
above it. The two rings stand 0.3 um apart, more than difftap.3, so that neither is drawn over the
other's contacts, and met1 bridges the gap. The logic row abuts aoi21, invert_0, invert_1 and
the driver on shared rails. Its vss rail runs out to its ring at both ends, vddd leaves over the ring
in met2, and its nets run on short met2 lanes over the cells.

vb2 enters at the bottom edge in the shielded route of veegrid.layout.route, with the sizes of the
[bias_route] table, crosses the analog ring and ends at the core's lower edge under M2's gate. From
there it drops 0.465 um bare onto the gate bar. design/structure.toml lists each cell's core
(switch_msb_core and the like) with its [[shield]] entry, so the structure check holds the shield
up to that edge, and both rings under its [[ring]] entry.

inp and inn leave the middle of the driver's output tracks on met3, jog sideways over the gap between the rings and come down
onto the gate bars of M3 and M4. The logic row is placed so that the two driver outputs stand
equally far from M2's gate on either side, and below the jog the two lines are mirror images about
it. No drive line runs beside vb2. vb2 drops between its side wires under M2, and the drive lines
land 5.23 um to either side of it in switch_msb, 3.06 um in switch_bit3 and 1.975 um in the
smaller cells.

### Drive coupling into vb2

Through the thesis's equation 7.5, the bias node moves with the charge that the decoder outputs put
on it through their coupling, and that charge reflects the code as a second harmonic (section
7.4). inp and inn of one cell always swing in opposite directions, so equal couplings put no net
charge on vb2. A switch cell must therefore keep each coupling at or under 0.25 fF, and the two
within 5 % of the larger.

| cell | inp to vb2 (fF) | inn to vb2 (fF) |
|---|---|---|
| switch_msb | 0.13843 | 0.13854 |
| switch_bit0 | 0.04849 | 0.04853 |
| switch_bit1 | 0.06074 | 0.06078 |
| switch_bit2 | 0.08526 | 0.08529 |
| switch_bit3 | 0.11367 | 0.11374 |

The figures are from `make switch-study` at commit 23f81a2 and are kept in doc/switch_run.json,
which that command writes. `python3 -m veegrid.analysis.switch` reads them with
veegrid.analysis.coupling.drive_coupling from the netlists of
`signoff extract signoff/dac10_ci.toml CELL`, which keep Magic's coupling capacitors, and exits 1
on a cell that breaks the rule. By the same reading, unit_cell's inn couples 0.855 fF into vb1 and
its inp 0.115 fF, which breaks both limits. tests/test_switch.py holds the five extracted cells to
the rule in CI, and checks that a coupling just past 0.25 fF, couplings of 0.100 fF and 0.106 fF
in either order, a missing netlist, a missing subcircuit, an unended subcircuit, a garbled capacitor value
and a drive net without a capacitor each fail.

### Output resistance and margins

The bench benches/switch_rout.sp places the extracted switch_msb on 16 unit sources, each an
nfet_01v8 of the unit_cell's source W and L with its gate on Vb1, one instance each. As in the rout
bench of unit_cell, Vb1 and Vb2 come from the drawn cc_mirror fed with 80 uA and 2.5 uA from bench
sources. clk and row are held high, so the cell's own logic turns it on, outp is held at 1.2885 V
and outn at 1.8 V. Replicas of M2 and M3 at the cell's node voltages give the margins and the
small-signal values, because the extracted netlist renames its devices. Rout is taken from the
change in current between 1.2835 V and 1.2935 V, and again from the small-signal current at 1 Hz.
The hand value is (gm3 + gmbs3) ro3 (gm2 + gmbs2) ro2 ro1, with ro1 one unit's over 16.

| corner | Rout (MOhm) | hand (MOhm) | ratio | M1 margin (mV) | M2 margin (mV) | M3 margin (mV) | cell current (uA) |
|---|---|---|---|---|---|---|---|
| tt_27 | 65.53 | 58.99 | 1.11 | 283 | 209 | 271 | 157.5 |
| ss_m40 | 54.96 | 49.09 | 1.12 | 399 | 106 | 353 | 157.8 |
| ss_125 | 46.36 | 41.67 | 1.11 | 160 | 206 | 243 | 156.5 |
| ff_m40 | 61.04 | 54.48 | 1.12 | 375 | 234 | 273 | 157.7 |
| ff_125 | 27.84 | 23.90 | 1.16 | 137 | 322 | 175 | 156.3 |

The figures are from `make switch-study` at commit 23f81a2, kept in doc/switch_run.json. The two
ways of taking Rout agree within 0.01 % at every corner. The margins follow unit_cell's, as the
sizing intends. M1 has its least margin at ff_125 (137 mV, against 134 mV in unit_cell), and M2
at ss_m40 (106 mV, against 99 mV). The specification's rout row holds for unit_cell alone, and
switch_msb's Rout is printed without a limit.

`python3 -m veegrid.analysis.switch` exits 1 at a corner where M1 has less than the sizing file's
overdrive.source_margin_min_mv (100 mV), M2 or M3 leaves saturation, or Rout lies more than 25 %
from the hand value or more than 1 % from the small-signal figure. tests/test_switch.py runs the
bench at tt_27 in CI and checks a case just inside and just past each of those limits, and a
missing or garbled run log.

The bench is a [[bench]] of signoff/dac10.design.toml, and `signoff validate` accepts it without a
row. `signoff run` leaves it out ("not run, as no row uses them"), since no row of the locked
specification reads it. It runs through `signoff sim` instead, in `make switch-study` and in the
test.

The bench was also run once outside CI at the crossings of signoff/dac10_crossings.toml
(`signoff sim signoff/dac10_crossings.toml switch_rout` at commit 7819d4d). The crossings repeat
the figures of ss_m40 and ff_125, and sf and fs lie between them.

| corner | Rout (MOhm) | hand (MOhm) | M1 margin (mV) | M2 margin (mV) | M3 margin (mV) |
|---|---|---|---|---|---|
| ss, -40 C, low resistors and capacitors | 54.96 | 49.09 | 399 | 106 | 353 |
| ff, 125 C, high resistors and capacitors | 27.84 | 23.90 | 137 | 322 | 175 |
| sf, 27 C | 75.39 | 68.51 | 258 | 274 | 236 |
| fs, 27 C | 50.15 | 44.26 | 309 | 143 | 307 |

### Open points

- The driver's crossing and delay were measured by its own bench with an ideal tail, at three
  corners. No transient of a whole switch cell, with its cascode and unit sources, has been run.
- The bench feeds cc_mirror from bench currents, not from ref80u at its calibrated trim code as
  the rout bench now does.
- The matrix that places the cells against cs_array and beside the decoder block is not built, so
  the cells' pins are placed for the cells alone.

## Decoders

The decoder block turns the data word into the lines that the switch cells read. Its row decoder
drives one line for each row of MSB cells but the last, high while the value R of the row bits
exceeds the row's index. Its column decoder does the same for the columns with the value C of the
column bits. The MSB cell in row i and column j forms row i or (row i-1 and column j) itself
(Switch cells, Logic), so it is on for every code above 2^c i + j. The binary bits pass through
gates of the same number and kind, and a clock tree drives one clock line for each row of MSB
cells and one for the binary cells. The block is built for the SEG of the build, and the build
stops with a message at any SEG outside 4 to 7.

| SEG | row bits r | column bits c | binary bits | row lines | column lines | clock lines |
|---|---|---|---|---|---|---|
| 4 | 2 (d9, d8) | 2 (d7, d6) | 6 | 3 | 3 | 4 and clkb |
| 5 | 3 (d9 to d7) | 2 (d6, d5) | 5 | 7 | 3 | 8 and clkb |
| 6 | 3 (d9 to d7) | 3 (d6 to d4) | 4 | 7 | 7 | 8 and clkb |
| 7 | 4 (d9 to d6) | 3 (d5 to d3) | 3 | 15 | 7 | 16 and clkb |

| port | direction | function |
|---|---|---|
| d9 to d0 | in | data word (d9 the most significant), met2 pins at the left edge |
| clk | in | clock, met2 pin at the left edge |
| row0 to row(2^r - 2) | out | row line i, high while R > i |
| col0 to col(2^c - 2) | out | column line j, high while C > j |
| bit0 to bit(9 - SEG) | out | binary bit k, equal to dk |
| clk0 to clk(2^r - 1) | out | clock of MSB row i, equal to clk |
| clkb | out | clock of the binary cells, equal to clk |
| vddd | inout | logic supply |
| vss | inout | ground and guard ring |

Every output, vddd and vss is a met2 pin at the right edge, which the matrix extends to its cells.

### Logic

Each output of a decoder compares the value V of its bits with its own index m, from the least
significant bit up. G(1) is b(0) where m(0) is 0, and 0 where it is 1. Each further bit k gives
G(k+1) = b(k) and G(k) where m(k) is 1, and b(k) or G(k) where m(k) is 0, and the output is G(n) =
(V > m) for n bits. Each step is one aoi21 with the bit on a1. The and takes the chain on a2 with b
tied to vss, and the or takes it on b with a2 tied to vddd. An aoi21 inverts, so the chain and the
bit lines alternate in polarity from one stage to the next. The and form gives the or of two
complemented inputs, so each stage takes the form that its inputs' polarity needs. A step whose
chain is still 0 either keeps it 0, and is left out, or passes its bit, and its aoi21 then has a2
tied to vddd and b to vss. The row decoder has 3 aoi21 in its stages at SEG 4, 13 at SEG 5 and 6 and
41 at SEG 7.

Every data pin enters through one unit inverter, so the block loads each pin with one inverter
input. A bit line then passes aoi21 wired as inverters (pads, with a1 and a2 joined and b tied to
vss) until it meets its stage, so that every bit passes r - 1 aoi21, as many as the row decoder
has stages. Bit k of the row decoder meets its stage at level k, and bit 0 enters the chain of
stage 1. At odd SEG the column decoder has one bit fewer, and each of its bits passes one pad
more. After the last aoi21 one inverter stage, the line drivers, or two, an inverter and the line
drivers, make the count of inverting gates even, so that every output keeps its data's polarity.
Each binary bit passes the same input inverter, r - 1 pads and the same inverter stages.

| SEG | aoi21 on each path | inverter stages after them | gates from a data pin to its output |
|---|---|---|---|
| 4 | 1 | 2 | 4 |
| 5 | 2 | 1 | 4 |
| 6 | 2 | 1 | 4 |
| 7 | 3 | 2 | 6 |

Every path from a data pin to a row, column or bit line therefore passes the same number and kind
of gates, and the shortest path from any pin is as long as the longest.

The bit lines are loaded unequally. The most significant bit line of the row decoder, driven by one
aoi21 pad, carries the a1 of every stage gate of the last level, 7 at SEG 6 and 15 at SEG 7, while
bit 0 of the row decoder carries 4 at SEG 6. A row line carries the row input of the 2^c cells of
its row and the previous_row input of those of the next row, up to 16 aoi21 inputs at SEG 6, a
column line the column input of 2^r cells, 8 at SEG 6, and a bit line one binary cell.

### Clock tree and hold margin

clk drives the clock root, unit inverters in parallel, and the root drives a met3 trunk to the line
driver of each clock line, again unit inverters in parallel. Both stages invert, so every clock
line has clk's polarity and the latches are open while clk is high.

The latches close on the falling edge of clk, the edge on which the data change (R15), so the new
data must reach each latch later than that edge (P2). The data path from a data pin to a latch's d
passes the decoder block's gates and, in the switch cell, the aoi21 and the pair of inverters on
d. The clock's path passes the root and the clock line's driver. The data path is therefore longer
by as many gates as the block has on each data path, and this is the margin that the block leaves.

| SEG | gates from a data pin to a latch's d | gates from clk to a latch's clk | margin in gates |
|---|---|---|---|
| 4 | 6 | 2 | 4 |
| 5 | 6 | 2 | 4 |
| 6 | 6 | 2 | 4 |
| 7 | 8 | 2 | 6 |

The margin is counted in gates, not measured. The clock root works at a fan-out of 4.5 at SEG 6
and 8.5 at SEG 7, and each clock line's driver carries a wire across its row of cells, so a clock
stage is slower than a lightly loaded data gate.

### Sizes

The line drivers and the clock tree are unit inverters in parallel, as many as the [decoder]
table of design/dac10.toml gives. The other cells are the logic cells as drawn.

| key | value | drives |
|---|---|---|
| line_inverters | 4 | each row, column and bit line |
| clock_line_inverters | 4 | each clock line |
| clock_root_inverters | 8 | the line drivers of every clock line, through the trunk |

An aoi21 input has 1.5 times the gate width of a unit inverter's input, so a row line at SEG 6
carries about 24 unit inputs besides its wire, and its four drivers work at a fan-out of 6. A
clock line carries the pass gates of 8 latches, about 5.3 unit inputs besides its wire. The root
drives 9 clock lines of 4 inverters at SEG 6, a fan-out of 4.5, and 17 at SEG 7, a fan-out of
8.5.

### Cells and areas

| SEG | rows of cells | inverters | aoi21 | size (um) | area (um2) | LVS devices |
|---|---|---|---|---|---|---|
| 4 | 22 | 98 | 12 | 12.94 x 107.70 | 1393.6 | 268 |
| 5 | 30 | 114 | 29 | 13.80 x 146.10 | 2016.2 | 402 |
| 6 | 34 | 126 | 36 | 13.80 x 165.30 | 2281.1 | 468 |
| 7 | 50 | 211 | 70 | 17.18 x 242.10 | 4159.3 | 842 |

At SEG 6 the cells take 1094 um2, 48 % of the block. The longest row, a decoder output with its
stages and line drivers, sets the width, and the rows that hold only an input inverter or a clock
line's drivers leave the rest of their width empty. The line drivers and the clock tree are 116 of
the 126 inverters at SEG 6.

### Layout

The cells stand in rows of 4.80 um, every other row upside down, so that neighbouring rows share
their vss or vddd rail, inside one p-tap guard ring. The input inverters stand in the leftmost
column, then each level of aoi21 in a column of its own, then the inverter stages. Every stage
gate of a level stands in the same column, and its bit line runs on met3 straight over the a1
pads of that column, with a via stack onto each. Bit 0's line runs over the column before the
first stage and reaches each chain input of stage 1 on met2. In a row, a chain runs on met2 from
the right end of the aoi21's y track, to b at b's own height and to a2 on a lane over b's pad.
Ties run on met2 from b down to vss and from a2 up to vddd. A line driver's inputs are joined on
met2 at the height of their pads, and its outputs on met2 above them, which goes on to the right
edge as the pin. The root's output bar is as tall as via2's met2, so that the trunk's via2
leaves no notch between the via1 beside it.

A row shorter than its neighbour meets it corner to corner, and li that touches only at a corner
breaks li.3, so the vss li band and the n-well are drawn across the whole width at each rail,
and so is the met1 of every rail. The vss rails run into the ring at both ends. The vddd rails run
to a met3 strap at the right, which has a via stack on each of them and carries the vddd pin. The
block draws no met4 or met5.

From the bottom, the rows hold the binary bits (bit0 lowest), the clock root, the clock lines
(clkb, then clk0 upwards), the column decoder's bit rows and output rows (col0 upwards), then the
row decoder's bit rows and output rows (row0 upwards). Each pin stands in its own row. The block's
origin is 1.05 um below and left of the first row, the ring's clearance, width and margin. A pin
of row index j, counted from 0 at the bottom, stands at the y below, from the origin.

| pin | right-way-up row (even j) | upside-down row (odd j) |
|---|---|---|
| output (row, col, bit, clk, clkb) | 1.05 + 4.80 j + 2.87 | 1.05 + 4.80 j + 1.93 |
| input (d, clk) | 1.05 + 4.80 j + 2.10 | 1.05 + 4.80 j + 2.70 |
| vss | 1.31 | |
| vddd | 5.85 | |

Signal pins are 0.30 um wide and the rail pins 0.60 um. At SEG 6 the closest centres are 1.93 um
apart at the right edge (bit0 and vddd) and 4.20 um at the left.

![decoder layout](pictures/decoder_layout.png) ![decoder schematic](pictures/decoder_schematic.png)

The pictures are from `python3 -m veegrid.pictures decoder` at commit 0bdcafb, with the block at
SEG 6. The schematic places the instances row by row as the layout does.

### Sign-off

In `signoff run signoff/dac10_ci.toml --only drc,lvs,pex,lef,rebuilt` at commit 0bdcafb, the
decoder block at SEG 6 passed DRC, LVS (468 devices and 40 ports), extraction (375.5 fF of
wiring) and the LEF check, and its committed schematic, symbol and LEF equal the rebuilt ones.
`python3 -m veegrid.checks.structure` finds its ring closed, contacted and tied to vss. At SEG
4, 5 and 7, each built with `make views SEG=N CELLS=decoder` and run through `signoff run
signoff/dac10_ci.toml --only drc,lvs` at the same commit, the block passed DRC and LVS with the
device counts of the table above.

### Tests

tests/test_decoder.py evaluates the description's inverters and aoi21 as gates for each of the
1,024 data words at SEG 4 to 7, with clk alternating from word to word, and holds every row,
column, bit and clock line to its rule. A copy with the drivers of two outputs exchanged fails at
every SEG, for a row pair, a column pair, a bit pair and a clock line against a row line. So do a
copy in which one line driver drives against the others, one with an undriven gate input and one
with a cell that is no gate. Every path from a data pin to a row, column or bit line must pass
exactly the table's number of gates, each clock line exactly two from clk, and each output must
be reached from its own group's pins alone. A copy with one pad taken out of a binary path fails.
The description and the build refuse SEG 3 and 8, and the sizing file refuses a missing or zero
driver count. The layout at each SEG, without Magic, must have every pin on met2 at its edge and
at least as wide as above, the pins of each edge at least 0.9 um apart, no met4 or met5 and its
origin at the lower left.

### Open points

- The decoder block has not been simulated alone. Inside the extracted matrix at ss_m40 its lines
  settle at least 1019 ps before the latches open (Transistor-level runs), and the skew between
  the lines that reach one latch is not reported on its own.
- The hold margin is counted in gates. The latch's hold time is still not measured (P2).
- The pin places are set for the block alone, and the matrix extends them to its cells.

## Matrix

switch_matrix places the decoder block at its left edge, 2^r rows of 2^c MSB switch cells with the
last place of the top row left empty, and the binary cells in a row of their own below them. The
MSB cell in row i and column j is cell k = 2^c i + j + 1, and its src is the matrix's pin k<k>,
which cs_array's drain net of the same name meets. Binary bit b is cell bit<b> on pin b<b>. The
generator is written for SEG 4 to 7 and is signed off at SEG 6.

| port | direction | function |
|---|---|---|
| outp, outn | out | drains of every switch pair, met4 straps at the right, pins on the top edge |
| k1 to k(2^SEG - 1) | inout | src of MSB cell k, met4 pin on the bottom edge |
| b0 to b(9 - SEG) | inout | src of binary cell b, met4 pin on the bottom edge |
| vb2 | in | cascode bias, met2 at the end of the shielded spine on the bottom edge |
| d9 to d0, clk | in | data and clock, the decoder block's met2 pins at the left edge |
| vddd | inout | logic supply, met5 strap, pin on the top edge |
| vss | inout | ground, met5 strap, pin on the top edge |

### Rows

Each row of cells stands on a band and under a channel. The band is a horizontal run of the
shielded vb2 route under the cells, with a tee up into the stub at the bottom of every cell, so
each cell's stub continues into it and its vss met3 pin lands on the band's met3 plate. The band's
upper side wire is broken for each tee, and its left end is capped and tied to the vss strap. A
vertical run of the same route at the right, the spine, joins the bands with a tee into each and
brings vb2 in from the bottom edge.

The channel above a row holds horizontal met4 tracks, from the bottom: vss, the row's clock line,
its row line and the previous row's line, the column lines and vddd. Each cell's met3 pins run up
into the channel to their tracks, and its vddd met2 pin goes up through a via2 and met3. A pin
that the row-column rule holds constant, previous_row in row 0, row in the top row and column in
the last column, goes to the vss or vddd track. The binary row's channel holds vss, clkb, the bit
lines and vddd. At SEG 6 the MSB channel has 12 tracks and the binary one 7.

MSB cells abut side by side, so their outp and outn met2 tracks run through each row, and each
row's tracks end in a via stack on a met4 strap at the right, one for outp and one for outn, 2.0 um
wide. The binary cells differ in height, so they stand 2.0 um apart on the band, and their outp and
outn tracks jog in met2 between neighbours.

### Sources

Each cell's src leaves through a via stack on its src track and runs down to the bottom edge as a
riser, on met4 over the cells and bands and on met3 through each channel, where the tracks take
met4. The risers of a column stand side by side over it, each clear of the pins that rise into the
channels. Row i takes the i-th place counted from the cell's via stack, so that the jog from a
cell to its riser crosses only the places of rows below it, whose risers end lower. The binary
cells' risers drop straight down from their via stacks, between those of the columns. Where a
column of cells is too narrow for a riser of every row, the columns are set apart, 0.5 um at a
time, until they fit, and the outp and outn tracks cross the gaps in met2. That happens only at
SEG 7, where 16 risers need 20.5 um and the cell is 19.0 um wide.

### Bus and supplies

The decoder block's outputs run to the right in met2, under the supply straps, to vertical met3
bus lines between the block and the first column, one for each output. Each channel track reaches
its line through a via3. vss and vddd come down in two met5 straps, 1.6 um wide, between the block
and the bus. Every channel's vddd track and every channel's and band's vss track end on their strap
in a via4, and the block's own supply pins reach the straps through met3 jogs to places clear of
those taps.

### Sizes

| SEG | MSB cells | binary cells | column pitch (um) | size (um) | area (um2) |
|---|---|---|---|---|---|
| 4 | 15 | 6 | 53.28 | 256.74 x 140.10 | 35,969 |
| 5 | 31 | 5 | 28.88 | 165.60 x 249.46 | 41,311 |
| 6 | 63 | 4 | 22.00 | 228.48 x 274.26 | 62,663 |
| 7 | 127 | 3 | 20.50 | 231.86 x 519.38 | 120,423 |

The figures are from the generator at commit 49d0cd9 (`python3 -m veegrid.build --seg N
switch_matrix`). At SEG 6 the MSB cells take 24,338 um2, 39 % of the matrix, and the channels,
eight of 11.6 um and one of 7.6 um, take 37 % of its height.

![switch_matrix layout](pictures/switch_matrix_layout.png)

The picture is from `python3 -m veegrid.pictures --layout-only --longest 1100 switch_matrix` at
commit 49d0cd9. A schematic picture of 68 instances would not be legible at any size that the
folder allows.

### Sign-off

In `signoff run signoff/dac10_ci.toml --only drc,lvs,pex,lef,rebuilt` at commit d9b413b,
switch_matrix at SEG 6 passed DRC, LVS, extraction and the LEF check, and its committed schematic,
symbol and LEF equal the rebuilt ones. `python3 -m veegrid.checks.structure` finds its 135 guard
rings closed, contacted and tied to vss, and vb2 shielded on met1, met2 and met3 outside the
switch cells' cores.

## Code check

switch_matrix places the decoder block (instance decode), the MSB switch cells cell1 to
cell{2^SEG - 1} and the binary cells bit0 to bit{B - 1}, where B = 10 - SEG. With clk high every
latch is transparent, and the matrix must then turn MSB cell k on (inp high, inn low) exactly at
the codes whose MSB value, code >> B, is at least k, and binary cell b exactly when bit b of the
code is 1.

`python3 -m veegrid.checks.codes --seg N` holds the schematic netlist that xschem writes for
switch_matrix (build/spice/switch_matrix.spice) to that rule at all 1024 codes. The netlist is
flattened down to its leaf cells, the subcircuits that hold transistors alone, and each leaf is
evaluated with the switch model of the logic cells (Logic cells, Function tests), memoized on its
input levels. The ports' directions come from the .PININFO lines. Levels are propagated in sweeps,
each leaf after the leaves that drive it, until a sweep changes nothing, and the sweeps are bounded
by the number of leaves plus one. The transistors of a cell that also places cells (M2, M3 and M4 of
each switch cell) are its analog core, and the check refuses a netlist in which a leaf reads or
drives a net that they switch.

A cell in the wrong state, a net that a leaf reads and that has no level, a net driven both ways,
a leaf with an undecided net and a netlist that does not settle within the bound are faults, and
the command exits 1 on any of them. A missing netlist, subcircuit or .PININFO direction, a line
that the reader does not understand, an instance with the wrong number of nets, a transistor
without a positive w and l, and a switch cell missing or left over at the SEG also fail.

| SEG | MSB cells | binary cells | result | time (s) |
|---|---|---|---|---|
| 4 | 15 | 6 | every cell right at every code | 1.0 |
| 5 | 31 | 5 | every cell right at every code | 1.4 |
| 6 | 63 | 4 | every cell right at every code | 2.3 |
| 7 | 127 | 3 | every cell right at every code | 3.8 |

The figures are from `make code-check` at commit 9a93082, which builds the schematic at each SEG,
runs the check and builds the product's SEG again, 22 s in all. The time is the check's own.

tests/test_codes.py runs the check on netlists of the matrix at each SEG with a decoder of unit
logic cells written for the tests (tests/cases/codes), and on the product's netlist at SEG 6, which
it builds and checks in about 3 s. Each fault is a text patch to a copy of the netlist: two row lines swapped
at the decoder, two column lines swapped, the row and column of one cell swapped, one cell that
turns on one code late, inp and inn swapped in the driver, two decoder outputs on one line, an
undriven input, an inverter without its pull-down, and garbled, missing and cut-down netlists.
Every one of them fails.

## Transistor-level runs

`python3 -m veegrid.analysis.matrix` runs the extracted switch_matrix, the flat netlist of
`signoff extract signoff/dac10_ci.toml switch_matrix`, with the model lines of signoff's deck at the
corner (review item R21). vddd is 1.8 V, outp and outn each return to 1.8 V through 50 ohm, vb2
comes from a source at the unit cell's Vb2 (the sizing file's bench.cascode_bias_v, 1.45 V), and
each k and b pin is loaded by an ideal sink of its units' current. These are bench elements, not
part of the block. Each run has its own folder under build/ and one ngspice thread.

| run | make target | corner | what it holds |
|---|---|---|---|
| codes | `make matrix-codes` | tt_27 | with clk high, one operating point at each of the 64 MSB codes with the binary bits low; inp and inn of every cell must agree with the code check at that code, and the outp current must lie within 3 % of the code times 16 x 10 uA |
| settle | `make matrix-settle` | ss_m40 | clk at 200 MS/s, d changing on its falling edge and held while it is high (R15); full scale up and down and each row boundary crossed both ways, with the binary bits turning over; every row, column and bit line and every cell's d input must lie within 10 % of the supply of its new rail at the next rising edge of the clock line of the latches it reaches |

The codes run reads each cell's inp and inn at the extracted net names, which join the schematic's
instance path with underscores (xcell5_inp for inp inside cell5). The outp current only checks the
count of cells on, so it stands as the hand check, which catches a factor of 2 and swapped outputs.
The settle run prints, for each transition, the least margin from a line's settling to that edge,
and fails if a line has not settled, a clock line does not rise or nothing moves.

The codes run, `python3 -m veegrid.analysis.matrix codes` at commit cbb346e after `make
matrix-netlist`, agreed with the code check at every one of the 64 MSB codes, in all 67 cells, and
outp carried 160 uA at code 1, 5120 uA at code 32 and 10080 uA at code 63, each within 0.001 % of
the code times 160 uA. It took 780 s.

The settle run, `python3 -m veegrid.analysis.matrix settle` at commit cbb346e, took 1390 s at
ss_m40. All 492 line transitions settled before the latches opened, and the least margin was
1019 ps, on col6 from code 768 to 767, of the 2.5 ns that the low half of the clock leaves. col6
is the last column line, which turns with every row boundary, and it is the slowest line at every
transition that brings a row boundary down. The least margin of each kind of transition:

| transition | least margin (ps) | line |
|---|---|---|
| full scale up, 0 to 1023 | 1075 | col6 |
| full scale down, 1023 to 0 | 1572 | cell7's d |
| a row boundary upwards, least at 127 to 128 | 1334 | col0 |
| a row boundary downwards, least at 768 to 767 | 1019 | col6 |
| a jump of 127 or 128 codes upwards, least at 0 to 127 | 1029 | col6 |

The decoded data thus settle about 1.5 ns after the falling clock edge at the slow corner, so the
decoder takes 60 % of the low half. The run holds the setup side only. The hold side, data
reaching a latch before it has closed, is left to the gate count of the decoder block (Decoders,
Clock tree and hold margin) and is not simulated.

tests/test_matrix.py holds both measurements to synthetic operating points and waveforms: a line
that settles 1 ps before and 1 ps after the edge, two lines with unequal margins in both orders, a
glitch on a held line, a clock that does not rise, outp currents just inside and just past 3 %,
twice and half the current and the outputs swapped, a disagreement with the code check in either
direction, and missing or garbled output files.
