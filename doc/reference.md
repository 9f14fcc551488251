# Reference

ref80u is a PTAT-over-R core with a VBE/R2 branch on each side. Q1 is one pnp_05v5 and Q8
is eight of them. An amplifier holds its inputs a and b equal and feeds both branches the same
current. R1 runs from b to the Q8 emitters and carries the PTAT current, kT/q ln 8 over R1. R2
runs from a to vss and from b to vss and carries VBE over R2. Each branch current is the sum,
and a mirror scales it to the trimmed 81.3 uA (80 uA over cc_mirror's ratio of 0.984). R1 and
both R2 are trim ladders of res_xhigh_po with the same base and segments, so one trim code
scales the whole current.

## Trim hand design

The values come from a schematic-level probe of the core. The amplifier is ideal: the probe
forces both branch currents and searches for the current at which a and b are equal. The
pnp_05v5 is the kit's fixed device, R1 and R2 are chains of res_xhigh_po units and the bypass
switches are nfet_01v8 of the sizing file's size. The model lines of each corner come from the
deck that `signoff sim` writes for the rout bench at that corner; the studies now take them from
the models bench, which loads the same lines and runs in a second.

| quantity | value |
|---|---|
| core current, each branch, tt_27 | 4.80 uA |
| PTAT share at tt_27, code 8 | 41.9 % |
| R1, nominal | 27.08 kOhm |
| R2, nominal, each side | 249.7 kOhm |
| R2 over R1 | 9.22 |
| current over -40 to 125 C at tt, code 8 | within 0.41 % |
| R1 unit, res_xhigh_po 2.85 um by 0.83 um | 641.0 Ohm |
| R2 unit, 2.85 um by 8.20 um | 5912 Ohm |
| base | 36 units |
| segments | 1, 2, 4 and 8 units |
| nominal code at tt_27 | 6.24 |

R2 over R1 is the ratio at which the current at tt is the same at -40 and at 125 C. The probe
interpolates it from R2 units of 5 to 10 times R1's, and the PTAT share that results lies in
the 35 to 43 % that the plan gives. The unit sets the core current. At this width the shortest
unit that the generator draws, 0.5 um long, is 405 Ohm by the probe's fit and would raise the
core current to about 7.6 uA. By the model card's formula a 1.41 um unit is already 787 Ohm at
0.5 um, so the narrower widths cannot give 641 Ohm at all. R2's ladder has the same base and
segments as R1's, with a unit of R2's own length, and sits at its vss end.

Code c puts 36 + c units in series, so the resistance step is 1/(36 + c). With a base of 35 in
the sizing file, the same probe gave current steps of up to 2.95 % with the switches left out
and 2.93 % with switches 240 um wide, against the 2.94 % of design review R13, so the base is
36. That run was made by hand while the base was chosen and is not kept.

| corner | code 0 (uA) | code 8 (uA) | code 15 (uA) | trim code | after trim | VBE (V) | R1 bottom (V) |
|---|---|---|---|---|---|---|---|
| tt_m40 | 5.668 | 4.624 | 3.982 | 6 | +1.08 % | 0.813 | 0.771 |
| tt_27 | 5.652 | 4.605 | 3.963 | 6 | +0.70 % | 0.698 | 0.644 |
| tt_125 | 5.684 | 4.624 | 3.974 | 6 | +1.15 % | 0.520 | 0.448 |
| ss_m40 | 4.936 | 4.027 | 3.469 | 1 | +0.11 % | 0.817 | 0.774 |
| ss_27 | 4.924 | 4.013 | 3.453 | 1 | -0.16 % | 0.702 | 0.647 |
| ss_125 | 4.952 | 4.029 | 3.463 | 1 | +0.39 % | 0.525 | 0.453 |
| ff_m40 | 6.655 | 5.428 | 4.674 | 14 | -0.60 % | 0.809 | 0.767 |
| ff_27 | 6.633 | 5.404 | 4.650 | 13 | +0.96 % | 0.693 | 0.639 |
| ff_125 | 6.670 | 5.426 | 4.664 | 14 | -0.80 % | 0.513 | 0.441 |

The ss corners run with high resistors and capacitors and the ff corners with low ones. The
trim code is the one nearest the target, 4.80 uA, and VBE and the bottom of R1 are taken at
that code.

| range and steps | value |
|---|---|
| untrimmed spread over the nine corners, code 8 | 1.353 |
| core mismatch, sigma, 100 samples at tt_27 | 0.23 % |
| cc_mirror, full scale against its 8 diode units, sigma | 0.34 % |
| 3-sigma tail, both in quadrature | 1.24 % |
| spread with the tail at both ends | 1.387 |
| range of the ladder, (36 + 15)/36 | 1.417 |
| margin at codes 0 and 15, each end | 1.38 % |
| largest current step, any corner, drawn unit with its switches | 2.83 % |
| largest resistance step of the extracted ladder, ss_m40 and ff_125 | 2.69 % and 2.70 % |
| largest resistance step of the extracted R2 ladder, from vss, ss_m40 and ff_125 | 2.78 % and 2.77 % |
| limit on a step (design review R13) | 2.94 % |

The core mismatch covers the resistors and the PNPs with the kit's mismatch models. The
cc_mirror share is the mirror study's 1.02 % for one unit against 8 (doc/primitives.md),
scaled to the mean of 1023 units. The amplifier's offset and the mirror from the core to 81.3
uA were not drawn when these figures were made and are not in the tail. The 1.38 % margin at each end is what they may
take. At a PTAT share of 41.9 % and 54.5 mV across R1 it is about 1.8 mV of amplifier offset
at 3 sigma, if nothing else uses it.

The largest current step is larger than the resistance step, because VBE rises with the
current and the VBE/R2 branch grows faster than 1/r. It sets the quantization at 1.41 %,
against the 1.47 % that R13 allows.

R1 sits near VBE, where an nfet_01v8 with its gate at 1.8 V has several times its
on-resistance with the source grounded (design review R18). R1's switches are sized for
Ron I_PTAT of at most 0.1 mV at ss_m40. R2's ladder sits at its vss end, where its highest
switch stands 14 units above vss. Each switch is 120 um wide, in 24 fingers 5 um wide and
0.15 um long.

| switch place | corner | source (V) | Ron (Ohm) | Ron I_PTAT (mV) |
|---|---|---|---|---|
| R1 | ss_m40 | 0.774 | 30.9 | 0.048 |
| R1 | ff_125 | 0.441 | 11.4 | 0.031 |
| R2, lowest | ss_m40 | 0 | 5.6 | |
| R2, highest | ss_m40 | 0.224 | 6.7 | |
| R2, lowest | ff_125 | 0 | 8.1 | |
| R2, highest | ff_125 | 0.141 | 8.7 | |

The switches take 0.10 % of the 0.53 % of the full-scale budget that is left after
quantization. That is the largest difference, over all codes and corners, between the
current ratio to code 8 with the switches in and the ratio that the drawn counts give, which
is the error of the calibration's first step. It is largest at ss_m40. The remaining 0.43 % is
for ladder mismatch and the mirror.

The figures are from `make reference-probe` at commit 45f74f7 and are committed in
doc/reference_probe.json, which that command writes. The extracted steps come from `make
ladder-steps` at commit 4b400c0, which extracts trim_ladder and trim_ladder_r2 and runs each at
every code as tests/test_trim_ladder.py does. R1 runs from its corner's Q8 emitter voltage with
the PTAT current, and R2 from vss with the branch current less the PTAT current, both at the
code that the corner trims to. A branch held at a fixed voltage across a ladder steps its current
by the ladder's resistance step, so both ladders keep the 2.94 % of design review R13 where
they sit, and R1's switches need no resizing. R2's steps come close to the 1/36 of the first
code, because its units are large against its switches.

The probe prints a fault of the hand design and exits with an error on a step above 2.94 %, a
spread that codes 0 and 15 cannot reach, a switch share above 0.53 %, Ron I_PTAT above 0.1 mV
at ss_m40, a PTAT share outside 35 to 43 %, or a current that does not fall with the code at
every corner. A test holds the committed record to the sizing file's [trim] table.

Started from zero, an operating point of the core can settle where units' bodies sit at
several volts. There the kit's voltage term makes res_xhigh_po a negative resistor, and
current circles through a bypass switch that is on. The probe therefore starts every operating
point from VBE spread evenly over the ladders, searches for the amplifier's current one
operating point at a time rather than along a DC sweep, and rejects a point whose VBE, PTAT
current or drop across R1 is not physical.

## Resistor TC

On signoff's model lines, the files under the kit's libs.tech/combined, the body of res_xhigh_po
is a behavioural resistor, whose value follows the voltage across it, and ngspice keeps no tc1
or tc2 for it. Only the two heads keep their TC (tc1 -4.3e-4 per K and tc2 -1.3e-5 per K squared
on the model card). The kit's other library file, libs.tech/ngspice/sky130.lib.spice, applies
tc1 and tc2 to the body as well. The hand design was sized on signoff's lines, so a unit's TC
there is part of the design, and R1's short unit, in which the heads weigh more, falls faster
with temperature than R2's.

| lines | unit | -40 C (Ohm) | 27 C (Ohm) | 125 C (Ohm) | TC (ppm/K) |
|---|---|---|---|---|---|
| signoff, tt | R1, 2.85 um by 0.83 um | 638.67 | 641.00 | 625.59 | -123.6 |
| signoff, tt | R2, 2.85 um by 8.20 um | 5912.31 | 5914.64 | 5899.24 | -13.4 |
| signoff, ss, res high | R1 | 732.29 | 734.92 | 717.58 | -121.3 |
| signoff, ss, res high | R2 | 6796.98 | 6799.60 | 6782.27 | -13.1 |
| signoff, ff, res low | R1 | 545.05 | 547.09 | 533.61 | -126.7 |
| signoff, ff, res low | R2 | 5027.64 | 5029.68 | 5016.20 | -13.8 |
| other library, tt | R1 | 700.13 | 641.41 | 560.80 | -1316.5 |
| other library, tt | R2 | 6561.41 | 5918.94 | 5214.90 | -1378.7 |

Each unit carries 1 uA with its low end at 0.7 V. The TC is the mean over the range, (R(125 C) -
R(-40 C)) over R(27 C) times 165 K. For the resistor of design review R21, 0p69 by 20 um at
10 uA, the other library gives 0.6476, 0.5835 and 0.5151 V at -40, 27 and 125 C, the figures
that R21 quotes, and signoff's tt lines give 0.6308, 0.6308 and 0.6305 V. The figures are from
`make resistor-tc` at commit 4b400c0.

The sizing file records the TC that each unit was sized for, -123.6 ppm/K for R1's unit
(trim.unit_tc_ppm_k) and -13.4 ppm/K for R2's (trim.r2_unit_tc_ppm_k), as the tt row above
gives them. tests/test_resistor_tc.py simulates both units at -40, 27 and 125 C on the model
lines of signoff's decks at tt, ss and ff, each with its resistor corner, and fails where a TC
lies more than 10 ppm/K from the recorded one. 10 ppm/K moves the core current at 125 C by about
0.1 % against 27 C, a small part of the 1.38 % margin at each end of the trim range. The ss and
ff rows lie within 3.1 ppm/K of tt. The same test runs the units on the other library, where
both fail by more than 1190 ppm/K, and holds that library to R21's three voltages within their
rounding, so that the check is known to catch the resistor that R21 warns of.

## trim_ladder

trim_ladder is the ladder of R1. The units and dummies come from Magic's res_xhigh_po
generator without its own guard ring, and veegrid's device code draws the switches. The units
stand in one row, a dummy at each end, and join top and bottom in turn in met1. The switches
stand in a row below, with met2 tracks for the joints between segments and for the gates. A
p-tap guard ring tied to vss encloses both rows.

| port | direction | function |
|---|---|---|
| top | inout | end of the base |
| bottom | inout | end of the 8-unit segment, the vss end in R2 |
| trim_n0 to trim_n3 | input | gate of the switch across segment b, low to keep the segment in |
| vss | inout | substrate, switch bodies and dummies |

Code c drives trim_n[b] low where bit b of c is set, so the resistance rises with the code. The
gates are the complement of the trim bits, because an nfet can only short its segment when
its gate is high.

The cell is 3757 um2 and abut_trim_ladder 15028 um2 (`signoff run signoff/dac10_ci.toml --only
drc,lvs,pex,lef,rebuilt` at commit 45f74f7, figures trim_ladder.area_um2 and
abut_trim_ladder.area_um2). Both pass DRC, LVS, extraction and the LEF check in that run, and
the rebuilt views equal the committed ones.

## trim_ladder_r2

trim_ladder_r2 is the ladder of each R2, drawn by trim_ladder's code with R2's own unit,
res_xhigh_po 2.85 um by 8.20 um (trim.r2_unit_l_um). The probe's 8.197 um is rounded to 0.01 um,
and the drawn unit is 5914.6 Ohm at tt_27 (Resistor TC above), 0.04 % above the probe's 5912.2
Ohm. Base, segments, switches, dummies and ring are those of trim_ladder. In the core, top is a
or b and bottom is vss, so the switches sit at the vss end.

| port | direction | function |
|---|---|---|
| top | inout | end of the base, the amplifier's input |
| bottom | inout | end of the 8-unit segment, tied to vss |
| trim_n0 to trim_n3 | input | gate of the switch across segment b, low to keep the segment in |
| vss | inout | substrate, switch bodies and dummies |

The cell is 5076 um2 (178.91 um by 28.37 um) and abut_trim_ladder_r2 20303 um2 (`signoff run
signoff/dac10_ci.toml --only drc,lvs,pex,lef,rebuilt` at commit 4b400c0, figures
trim_ladder_r2.area_um2 and abut_trim_ladder_r2.area_um2). Both pass DRC, LVS (57 and 228
devices), extraction and the LEF check in that run, and the rebuilt views equal the committed
ones.

## pnp_group

pnp_group holds Q1 and Q8: nine sky130_fd_pr__pnp_05v5_W3p40L3p40, each with a 3.4 um by 3.4
um emitter, from Magic's generator. The generator places the kit's own fixed cell, so the build
never writes that cell back to the kit's folder. The nine stand in a 3 by 3 group at the
generator's array step of 6.44 um, at which neighbours share their collector rings and their
base wells stand 1.27 um apart. Q1 is the centre device, and Q8_0 to Q8_7 stand round it
clockwise from the lower left, so Q8's centroid is Q1's centre.

| port | direction | function |
|---|---|---|
| e1 | inout | Q1's emitter |
| e8 | inout | the eight emitters of Q8, joined |
| vss | inout | every base (the n-well) and collector (the substrate) |

Every emitter carries the same wiring: via1 over the whole emitter met1 of the kit cell, a 3.05
um square met2 plate, via2 and a met3 plate of the same size. The eight outer met3 plates are
joined by a 1 um met3 loop through their centres, which is e8 and leaves from Q8_1's plate in
met2. e1 drops from the centre plate into the corridor between the bottom and middle rows and
runs out in 1 um of met2, under the loop. No wire runs over Q1's emitter, and only e8's loop and
its exit meet the outer plates. tests/test_pnp_group.py holds the nine plates alike and keeps
every wire off Q1's emitter.

Each device's base ring and collector ring are joined by li over the gap between them, with
mcons in the gap and met1 over both rings, so the met1 of neighbours forms one vss mesh that
takes the collector current to the vss port through metal. Every PNP brings its own p-tap
collector ring. That ring is the device's collector terminal and stays inside the core with the
device. The group's guard ring is drawn round the core as in every other cell and tied to vss,
and it is the only ring that design/structure.toml lists for the cell, because the structure
check cuts the core out before it looks for rings.

| figure | tt_27 | ss_m40 | ff_125 |
|---|---|---|---|
| PTAT current in e1 and in e8 (uA) | 2.020 | 1.555 | 2.712 |
| delta VBE, schematic (mV) | 54.448 | 42.273 | 72.396 |
| delta VBE, extracted with wire resistance (mV) | 54.493 | 42.308 | 72.457 |
| wiring's share (uV) | 45.6 | 35.3 | 60.8 |
| wiring's share of delta VBE | 0.084 % | 0.084 % | 0.084 % |

The figures are from `make emitter-wiring` at commit 4b400c0, which forces each corner's PTAT
current from the probe's record into e1 and into e8. Most of the share comes from the 24.0 Ohm
that the command's extraction puts between each outer emitter's terminal and the loop, against
25.5 Ohm between Q1's terminal and e1, so every device sees nearly the same resistance and the
e1 wire adds about 1.5 Ohm. An equal resistance r in every device still adds 7/8 I r to delta
VBE, because Q1 carries eight times the current of each Q8 device. The share moves the PTAT
current by 0.084 % and the core current by about 0.035 % at every corner alike, which the trim
takes up.

`python3 -m veegrid.checks.emitters` holds the schematic netlist (build/spice/pnp_group.spice
by default) to one PNP on e1 and eight on e8, each single, with base and collector on vss, and
tests/test_pnp_group.py runs it on the committed schematic netlisted by xschem.

The cell is 470.0 um2 (21.68 um square) and abut_pnp_group 1880.1 um2, four copies in the four
orientations with their rings joined across the seams (`signoff run signoff/dac10_ci.toml --only
drc,lvs,pex,lef,rebuilt` at commit 4b400c0, figures pnp_group.area_um2 and
abut_pnp_group.area_um2). Both pass DRC, LVS (9 and 36 devices), extraction, with wire
resistance for pnp_group, and the LEF check in that run, and the rebuilt views equal the
committed ones. No picture of the layout is kept yet.

## Amplifier, start-up and mirrors

Two pfet units on vg, each under a cascode on vc, feed the core's nodes a and b, and 17 more units
share one cascode that delivers iout to cc_mirror's vb1 diode. A third unit's copy biases the nfets
on vn, which sink the amplifier's tail and the bias diodes of the cascodes and of the ibias mirror. The amplifier is an nfet
pair (200 um by 2 um, 20 fingers) with a pfet mirror load (9.72 um by 20 um), b on the side of
the diode so that vg rises, and the core current falls, as b rises above a. Four cap_mim_m3_1 of
30 um by 30 um from vg to vdda set its dominant pole. A unit of res_xhigh_po stands in front of
each input, so that a testbench can hold an offset across one, and carries no current otherwise.
ibias comes from a cascoded pfet mirror in weak inversion (21 diode fingers to 11 output fingers),
so that its output stays in saturation under cc_mirror's vb2. The trim inverters are unit logic
devices on vdda. The sizes are in the [ref80u] table of design/dac10.toml, and the pfet's A_VT,
6.02 mV um, is fitted with the same pair fit as the nfet's (mismatch.a_vt_pfet_mv_um).

The start-up senses the PNPs' conduction through the drop across R1, which is Q8's emitter
current times R1. A pair in weak inversion with its e8 side twice as wide compares that drop with
n VT ln 2, about half the drop at the working point. Below it, kick holds an nfet on that pulls vg
down and raises the core current, so the loop cannot rest where the PNPs are off and the offset
alone sets the current (review item S1). Above it the injector is off. A stack of four long nfets
(1 um by 20 um each) on the tail's bias draws a few % of the tail from the comparator's output,
which holds the start-up on while both inputs sit near vss and carry only leakage. At the working
point the load's copy of the b side must outweigh the e8 side and that sink together. A single
device of 2 um by 16 um drew about a quarter of the tail there, and in the second mismatch sample
at tt_27 the load pair's mismatch left kick at 0.48 V and 35 nA flowing into vg, which the
calibration's working-point check caught. The stack replaced it.

### Loop

The loop gain is taken by Middlebrook's double injection, breaking the loop at the amplifier's
output, on the schematic netlists with signoff's model lines for each corner, at codes 0, 8 and
15. `python3 -m veegrid.analysis.reference --workers 3` (`make reference`) at commit 6c9fbf0 made the figures of
this section and wrote them to doc/reference_run.json, with the static solution at every code, the
start-up's trip point and the startup bench on the schematic netlists.

| corner | DC loop gain, codes 0 / 8 / 15 (dB) | unity-gain frequency at code 8 (kHz) | phase margin, codes 0 / 8 / 15 (degrees) |
|---|---|---|---|
| tt_27 | 37.5 / 38.7 / 39.5 | 162 | 71.8 / 70.8 / 70.5 |
| ss_m40 | 37.8 / 39.4 / 40.4 | 202 | 67.9 / 66.5 / 66.0 |
| ss_125 | 37.5 / 38.4 / 39.1 | 94.5 | 76.1 / 75.5 / 75.3 |
| ff_m40 | 34.6 / 37.0 / 38.4 | 252 | 67.7 / 66.3 / 65.8 |
| ff_125 | 36.0 / 37.1 / 37.8 | 120 | 75.5 / 74.9 / 74.7 |

Every corner and code keeps at least 65.8 degrees, above the 60 degrees the design asks. The
input offset at one sigma is 0.28 mV from the nfet pair's A_VT and 0.17 mV from the pfet load's,
referred through the load's gm over the pair's (0.285 at tt_27, code 8), so 0.99 mV at 3 sigma.
The sizing file holds 1.0 mV (ref80u.offset_3sigma_mv), which the startup bench applies. An offset
at the b input moves iout by -0.94 to -0.96 % per mV over the five corners, so 3 sigma of offset
is 0.94 % of the current, which the calibration trims out with the rest. The amplifier's finite
gain leaves at most 20.7 uV between its inputs at the working point (ss_125, code 0), which
moves iout by 0.02 %.

The start-up's comparator trips where R1 drops 0.54 to 0.57 of its working drop (29.9 of 54.4 mV
at tt_27), so the PNPs carry about half their nominal current before the injection stops. On the
schematic netlists the startup bench settles in 5.1 to 7.1 us at the five corners, against 6.1
to 16.2 us on the extracted ones below, whose wiring capacitance slows vg.

### Start-up bench

benches/startup.sp ramps vdda from 0 to 1.8 V in 1 us at code 8, with the amplifier's offset held
at +3 sigma and then at -3 sigma by a bench current through the unit in front of the b input, and
measures the time from the end of the ramp until iout stays within 1 % of the static solution's
current at the same corner and code, found in the same deck. A run that never comes within 1 %
prints no time and fails (review items S1 and R19). The deck finds that current by powering up
once more from zero with the supply ramped over 20 us and held to 60 us, at steps of at most 20 ns,
and accepts it only with the start-up off, 30 to 90 mV across R1 and less than 0.01 % of change
over the last 10 us. iout is read across a 1 kOhm sense resistor, because the current of a 0 V
source there was seen to drift by 0.3 % over 100 us of a run from uic while every node voltage
stood still. `signoff sim signoff/dac10_ci.toml startup` at commit 6c9fbf0 ran it on the
extracted ref80u and cc_mirror:

| corner | static iout at code 8 (uA) | settle, +3 sigma / -3 sigma offset (us) |
|---|---|---|
| tt_27 | 77.5 to 79.0 | 10.03 to 10.06 |
| ss_m40 | 67.8 to 69.1 | 14.82 to 14.87 |
| ss_125 | 67.9 to 69.2 | 7.49 to 7.69 |
| ff_m40 | 91.4 to 93.1 | 16.12 to 16.15 |
| ff_125 | 91.4 to 93.1 | 6.09 to 6.22 |

signoff prints each figure's range over the two offset signs. Every run settles within the 20 us of
the ref_startup row, ff_m40 with 3.8 us to spare. These runs start from a discharged circuit. A
restart after the supply has been off for 2 to 100 us, and a dip to 0.9 V, fail the row at -40 and
27 C, because sx rises with the returning supply and holds the start-up off until the stack on the
tail's bias discharges it. At 125 C the restart settles within the row. signoff does not judge the
row, because the row is about dac10, which is not laid out, so both ref_startup rows stay on the
pending list with these figures. The currents are untrimmed.

Before the start-up's sink on sx became the stack of long devices, the bench at commit 1fabd28,
which then found its target with a ramp of 200 us at 1 us steps, found no working point at ss_m40
and settled in 12.7, 8.6, 19.4 and 7.4 us at the other four corners. With the stack and that
older target, at commit ab426a9, every corner settled, in 10.1 to 16.2 us.

The same bench at the corners of signoff/dac10_crossings.toml, `signoff sim
signoff/dac10_crossings.toml startup` at commit 6c9fbf0, outside CI, settled at every one:

| corner | static iout at code 8 (uA) | settle, both offset signs (us) |
|---|---|---|
| tt_27 | 77.5 to 79.0 | 10.03 to 10.06 |
| ss_m40_low | 91.4 to 93.1 | 14.82 to 14.87 |
| ff_125_high | 67.8 to 69.1 | 6.69 to 6.88 |
| sf_27 | 77.4 to 78.9 | 13.38 to 13.39 |
| fs_27 | 77.6 to 79.0 | 8.04 to 8.08 |

## Calibration

veegrid.calibrate picks the trim code as a production test would. It reads the current at code
8, takes from the ladders' drawn ratios the code that brings it nearest the target (code c puts
36 + c units in series, so the current goes as 1/(36 + c)), clamps that code to 0 to 15, reads the
current there and then at the neighbour in the direction of the residual, and keeps the nearer of
the two (design review R13 and R17). A code is read once, so the computed code 8 costs no second
run. Every reading carries the threshold shifts that its mismatch draw gave the core's two pfet
units and the amplifier's pair, and readings whose shifts differ stop the calibration. Until
dac10 exists the routine trims the current that ref80u delivers into cc_mirror's diode to
ref80u.target_ua, 81.322 uA, which is 80 uA over cc_mirror's mean ratio of 0.98374 in
doc/mirror_run.json (`make calibration-target`). The static bench of dac10 will point it at
10.23 mA.

For ref80u each reading is the static solution of the schematic netlists with signoff's model
lines, started from VBE spread over the ladders as in the trim hand design, and rejected unless
the start-up is off and R1 drops 30 to 90 mV. `python3 -m veegrid.analysis.calibration table`
(`make calibration`) at commit ab426a9 wrote doc/calibration_run.json. At the five corners of
the short form:

| corner | code 8 (uA) | computed code (unrounded) | neighbour read | kept code | trimmed (uA) | residual |
|---|---|---|---|---|---|---|
| tt_27 | 78.27 | 6 (6.35) | 7 (80.17 uA) | 6 | 82.10 | +0.96 % |
| ss_m40 | 68.44 | 1 (1.03) | 2 (79.43 uA) | 1 | 81.61 | +0.35 % |
| ss_125 | 68.46 | 1 (1.04) | 2 (79.62 uA) | 1 | 81.83 | +0.63 % |
| ff_m40 | 92.25 | 14 (13.91) | 13 (82.72 uA) | 14 | 81.04 | -0.35 % |
| ff_125 | 92.21 | 14 (13.89) | 13 (82.58 uA) | 14 | 80.88 | -0.55 % |

At ten mismatch samples at tt_27 (signoff's seeds 1 to 10):

| sample | code 8 (uA) | kept code | trimmed (uA) | residual |
|---|---|---|---|---|
| 1 | 77.35 | 6 | 81.06 | -0.32 % |
| 2 | 77.71 | 6 | 81.66 | +0.42 % |
| 3 | 77.58 | 6 | 81.29 | -0.03 % |
| 4 | 76.89 | 6 | 80.68 | -0.79 % |
| 5 | 79.48 | 7 | 81.37 | +0.06 % |
| 6 | 77.55 | 6 | 81.40 | +0.09 % |
| 7 | 78.76 | 7 | 80.68 | -0.79 % |
| 8 | 77.80 | 6 | 81.73 | +0.50 % |
| 9 | 77.89 | 6 | 81.77 | +0.55 % |
| 10 | 78.69 | 7 | 80.68 | -0.79 % |

Every residual lies within the 1.47 % that quantization may take (half of R13's 2.94 % step), the
largest being +0.96 % at tt_27. In this run the computed code was always the one kept, so the
neighbour made no difference. The unit tests hold the case where it does: tests/test_calibrate.py
builds a stub current a/r + b ln(r)/r at 0.847 of the target, as R17 gives for ss_125, where the
computed code alone lands one code off and the neighbour puts it right. The same tests run both
switch senses, the clamp at 0 and at 15, readings of another draw, and a missing, non-finite or
negative current, which must fail. They also keep design review R6's listed case: a ladder that
loses one unit of its 8-unit segment is absorbed, because the routine picks the next code and
lands where the intact ladder does, while a ladder that loses the whole segment misses by more
than 2 % at a current that needs many units.

tests/test_calibration.py runs sample 1 at codes 8 and 3 and sample 2 at code 8 and shows the
threshold shifts equal within sample 1 and different between the samples, so the three readings
of a calibration share one draw.

The ends of the ladder must bracket the target with mismatch (design review R2). The same run
read codes 0 and 15 at the three corners that lie nearest the ends, with samples 1 to 10 at each:

| corner | least current at code 0 (uA) | greatest current at code 15 (uA) | margin at the nearer end |
|---|---|---|---|
| ss_m40 | 82.19 | 59.94 | 1.07 % above the target |
| ff_m40 | 111.11 | 80.67 | 0.81 % below the target |
| ff_125 | 111.64 | 80.41 | 1.12 % below the target |

The trimmed current at tt_27 is checked by hand from the core's equation, 17 (VT ln 8 / R1 + VBE /
R2), with the units' resistances of the trim hand design's probe and the VBE of the run. At the
kept code 6 it gives 81.75 uA against 82.10 uA simulated (+0.43 %), and at codes 7 and 8 the
simulation lies +0.45 % and +0.40 % above it. The test allows 3 %. A factor of 2 fails it, and
so does a swapped trim sense, which would read code 9 where the equation takes code 6 and gives
6.7 % less.

The rout bench (doc/unit_cell.md) runs the same rule in its own control script on the extracted
ref80u and cc_mirror, with each reading a power-up from zero. At commit ab426a9 it kept the same
code as this table at every corner of the short form, and its trimmed currents lie within 0.07 %
of the schematic's (82.10, 81.60, 81.86, 81.04 and 80.93 uA at tt_27, ss_m40, ss_125, ff_m40 and
ff_125). `make check` holds this after every signoff run: `python3 -m veegrid.checks.trim_codes`
reads the code and current that the rout bench printed at each corner of the CI form and fails
on another code than the table's or a current more than 0.2 % from it.

## Line and temperature

ref_line holds the code kept at tt_27 and sweeps the supply. ref_temp runs the untrimmed code 8
and that code from -40 to 125 C at tt, and the kept code once more with a copy of res_xhigh_po
whose body carries the model card's tc1 and tc2. ngspice builds the kit's body as a behavioural
resistor, because its value depends on its own voltage, and drops the card's TC there (Resistor
TC). The copy multiplies the body by 1 + tc1 (T - 25) + tc2 (T - 25)^2 with the card's own
expressions (tc1 = -2.47e-3 /K at 2000 ohm/sq, tc2 = 2.7e-6 /K^2). The heads keep their own card
in both. Both benches run the static solution on the schematic netlists with signoff's tt model
lines, and were made by `python3 -m veegrid.analysis.reference_sweeps line` and `temperature`
(`make ref-line`, `make ref-temp`) at commit ab426a9, which wrote doc/ref_line_run.json and
doc/ref_temp_run.json.

| supply (V) | 1.62 | 1.71 | 1.80 | 1.89 | 1.98 |
|---|---|---|---|---|---|
| iout at code 6 (uA) | 82.06 | 82.09 | 82.10 | 82.11 | 82.11 |

The current moves by 0.064 % over the supply range, 0.18 %/V.

| temperature (C) | -40 | -15 | 0 | 27 | 50 | 75 | 100 | 125 | span | box TC |
|---|---|---|---|---|---|---|---|---|---|---|
| code 8 (uA) | 78.57 | 78.45 | 78.38 | 78.27 | 78.22 | 78.24 | 78.35 | 78.58 | 0.46 % | 28 ppm/K |
| code 6 (uA) | 82.40 | 82.28 | 82.20 | 82.10 | 82.06 | 82.08 | 82.21 | 82.46 | 0.49 % | 30 ppm/K |
| code 6, card's TC (uA) | 70.72 | 74.89 | 77.51 | 82.49 | 87.02 | 92.31 | 98.05 | 104.31 | 40.7 % | 2369 ppm/K |

The span is taken against the current at 27 C. As ngspice evaluates the kit, the current stays
within 0.5 % over temperature, trimmed or not, as the branch split was sized to do. With the
card's TC restored, every resistor of the core falls by 22 % from 25 to 125 C and the current rises
with it, from 0.86 to 1.26 times the kit's figure at -40 and 125 C. That is what silicon would
show if the card's TC is right, and it is the figure that the datasheet will quote. The ratio of
the two currents at the same temperature is held by hand to 1 over the card's factor within 5 %:
0.858 against 0.853 at -40 C and 1.265 against 1.282 at 125 C, the rest being VBE's shift as the
current changes. The specification's full-scale rows are judged on ngspice's evaluation, where
the branch split holds the current.

## Layout

ref80u is drawn from its description by veegrid.blocks.block. Its nfets stand in rows of their own
and its pfets in rows in an n-well, each row inside its own tap ring, cut where a row would grow
longer than the widest part. The trim inverters' devices stand in those rows too. The resistor units
at the amplifier's inputs and the compensation capacitors form one more part. pnp_group, the R1
ladder and the two R2 ladders are placed as cells. Every part brings its nets to met2 pins at its
left edge, the parts are stacked 1.5 um apart, and a bus of vertical met3 lines at their left joins
each net, one line a net, with a via2 on each pin. A p-tap guard ring round the parts and the bus is
tied to the vss line, and every port's line runs up over the ring and ends inside the cell's
margin, where its pin is. abut_ref80u places four copies in the four orientations.

Each net's line joins only its own pins, and each part is drawn from the same description that
the schematic is written from, so LVS compares the stack with the description's own devices.
