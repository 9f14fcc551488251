# Switch matrix

The switch matrix turns the data word into the gate drive of the switch pairs. Each MSB switch
cell holds its own row-column logic and the synchronized driver of its switch pair, and the
binary bits pass through logic of the same depth. The logic is built from four cells of
veegrid's own, an inverter, a nand2, a nor2 and a latch, drawn on nfet_01v8 and pfet_01v8 by the
library's device code. No standard cell is copied. The switch cells, drivers and decoders that
place them are not built yet.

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
so the static bench can hold clk high and set each code through d.

The latch is the front half of the thesis's synchronized driver. The driver is built next to it,
as the latch followed by two inverters on q and qn in the same row on the shared rails. Those
output inverters set the crossing point of the switch drive and are sized with the switch cells,
and the latch does not change with them.

Data must not change on the edge that closes the latch. The study moves d a quarter period after
clk falls, as the decoders' own delay would. The switch matrix must keep the path from the data
pins to each latch slower than the clock's path to it by the latch's hold time, which is not
measured yet.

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
