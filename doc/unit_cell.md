# unit_cell

unit_cell is the cascoded unit current cell with its differential switch pair. M1 sets the
10 uA LSB current, M2 is its cascode, and M3 and M4 steer the current to outp or outn. All
four are nfet_01v8 devices drawn by veegrid's own device code, in one row inside a p-tap
ring that is tied to vss. The sizes come from design/dac10.toml.

| device | role | W (um) | L (um) | terminals (d g s) |
|---|---|---|---|---|
| M1 | current source | 3.735 | 2.465 | src vb1 vss |
| M2 | cascode | 1.0 | 1.0 | tail vb2 src |
| M3 | switch | 2.0 | 0.15 | outp inp tail |
| M4 | switch | 2.0 | 0.15 | outn inn tail |

M1 is sized by the mismatch sizing of the thesis, equations 3.4 and 3.5, for 0.5 LSB of INL
at 99.7 % yield with 0.25 V of overdrive (Unit sizing and segmentation).

| port | direction | function |
|---|---|---|
| outp, outn | output | current outputs |
| inp, inn | input | switch gates, full 1.8 V swing |
| vb1 | input | gate bias of M1 |
| vb2 | input | cascode bias |
| vss | inout | ground and substrate tap |

The cell is 9.985 um by 11.945 um, or 119.27 um2 (`signoff run signoff/dac10.toml` at commit
45fd53b, figure unit_cell.area_um2). abut_unit_cell places four copies in the orientations
0, mirrored in x, mirrored in y and rotated by 180 degrees, edge to edge, with the ground rings
joined in met1 across each seam. Both cells pass DRC, LVS, extraction and the LEF check in
that run.

## Layout

![unit_cell layout](pictures/unit_cell_layout.png)

![unit_cell schematic](pictures/unit_cell_schematic.png)

The layout is drawn by the klayout module from build/gds in the kit's layer colours, and the
schematic by xschem from build/xschem, both by `make pictures` at commit 4d47818.

M1 to M4 sit in one row in that order. Sources and drains join on met2 tracks above the row and
gates on tracks below it, 0.3 um wide at a pitch of 0.6 um, and every track runs over the ring to
both sides of the cell. The ports take the tracks nearest the row in port order, and the inner
nets src and tail lie outermost. Each port's pin sits on its track over the ring at the cell's
left edge, where a via also ties the vss track to the ring. The table lists the tracks from the
top, each by its centre above the cell's lower edge.

| net | met2 track centre y (um) | pin |
|---|---|---|
| tail | 10.745 | no |
| src | 10.145 | no |
| vss | 9.545 | yes |
| outn | 8.945 | yes |
| outp | 8.345 | yes |
| inp | 3.000 | yes |
| inn | 2.400 | yes |
| vb1 | 1.800 | yes |
| vb2 | 1.200 | yes |

## Output resistance

The rout bench (benches/rout.sp) drives inp to 1.8 V and inn to 0 V, holds outp at the lowest
output voltage of 1.2885 V, and takes Rout from the change in current between 1.2835 V and
1.2935 V. Vb1 and Vb2 come from the drawn cc_mirror (Primitives, cc_mirror), fed with 80 uA and
2.5 uA from bench sources in place of the reference. The simulator tolerances are tightened
in the deck (reltol 1e-6, abstol 1e-15), because a current change of about 10 pA on 10 uA must
be resolved.

The extracted netlist renames its devices, so the bench cannot ask M1 to M3 for their
saturation voltages. It holds a replica of each device at the cell's own node voltages
(through voltage-controlled sources on xdut.src, xdut.tail and outp), and takes the margin
Vds - Vdsat and the small-signal values from the replicas. The margins below are therefore
from the extracted runs.

| corner | Rout (MOhm) | hand (MOhm) | M1 margin (mV) | M2 margin (mV) | M3 margin (mV) | cell current (uA) |
|---|---|---|---|---|---|---|
| tt_m40 | 780 | 697 | 369 | 153 | 332 | 9.85 |
| tt_27 | 803 | 718 | 267 | 201 | 282 | 9.83 |
| tt_125 | 452 | 399 | 137 | 258 | 220 | 9.76 |
| ss_m40 | 620 | 540 | 372 | 99 | 369 | 9.84 |
| ss_27 | 725 | 637 | 270 | 149 | 317 | 9.83 |
| ss_125 | 448 | 391 | 138 | 208 | 251 | 9.76 |
| ff_m40 | 873 | 790 | 365 | 210 | 291 | 9.85 |
| ff_27 | 824 | 742 | 264 | 256 | 245 | 9.84 |
| ff_125 | 430 | 380 | 134 | 310 | 186 | 9.76 |

All figures are from `signoff run signoff/dac10.toml` at commit 985a4a1, read from each
corner's run.log. The specification's 50 MOhm holds with a factor of 8.6 to spare at the
worst corner, ff_125, where M1 also has its least margin (134 mV). The same figures at the five
corners of the short form are repeated by every CI run.

M1's margin falls with temperature, because its saturation voltage rises while Vb2, the sum
of two diode voltages in cc_mirror, falls. M2's margin is least at ss_m40 (99 mV), where Vb2 is
highest. The design rule of at least 100 mV applies to M1, which sets the output resistance.

## Crossing corners

The rout bench was run once outside CI at the crossings of signoff/dac10_crossings.toml
(`signoff sim signoff/dac10_crossings.toml rout --corner NAME` at commit 1bd4ac5), all at 1.8 V,
because the specification gives no supply range.

| corner | Rout (MOhm) | M1 margin (mV) | M2 margin (mV) | M3 margin (mV) |
|---|---|---|---|---|
| ss, -40 C, low resistors and capacitors | 621 | 372 | 99 | 369 |
| ff, 125 C, high resistors and capacitors | 430 | 134 | 310 | 186 |
| sf, 27 C | 911 | 248 | 265 | 239 |
| fs, 27 C | 629 | 286 | 137 | 326 |

The cell holds no resistor and its DC figures do not depend on the capacitor corner, so the
crossings repeat the ss_m40 and ff_125 figures, and the sf and fs corners lie between them. No
row fails there.

## Hand check

The hand value is gm3 ro3 gm2 ro2 ro1 (the thesis, section 3.1.3) with each transconductance
taken as gm + gmbs, because the sources of M2 and M3 sit above the substrate. The test
tests/test_rout_hand.py runs the bench on the extracted cell at tt_27 and requires Rout
within 25 % of the hand value. It reads 803 MOhm against 718 MOhm, a ratio of 1.12. The
product without gmbs is 558 MOhm, a ratio of 1.44, which is outside 25 %, so the body
transconductance must be kept. A factor of 2 either way fails the test.

## Open points

- The bench feeds cc_mirror from bench current sources, not from ref80u at its calibrated
  trim code. This stays on the pending list as veegrid:miss:rout_bias_stand_in until dac10
  exists.
- The crossing corners of the blocks still to come stand on the pending list as
  veegrid:run:crossings.
