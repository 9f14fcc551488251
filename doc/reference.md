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
deck that `signoff sim` writes for the rout bench at that corner.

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
| limit on a step (design review R13) | 2.94 % |

The core mismatch covers the resistors and the PNPs with the kit's mismatch models. The
cc_mirror share is the mirror study's 1.02 % for one unit against 8 (doc/primitives.md),
scaled to the mean of 1023 units. The amplifier's offset and the mirror from the core to 81.3
uA are not drawn yet and are not in the tail. The 1.38 % margin at each end is what they may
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
doc/reference_probe.json, which that command writes. The extracted steps come from
veegrid.analysis.ladder on build/extracted/trim_ladder.spice at the same commit, run as
tests/test_trim_ladder.py runs it, at each corner's R1 voltage and PTAT current.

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
