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
1.2935 V. Its gates are biased from ref80u feeding cc_mirror at the calibrated trim code (second
review, case 2). The deck first picks the code by the rule of veegrid.calibrate (Reference,
Calibration): it powers ref80u up from zero at code 8, at the code that the ladders' drawn ratios
give and at that code's neighbour toward the target, each time ramping the supply over 20 us and
holding it to 60 us, and keeps the code whose current lies nearest ref80u.target_ua. A reading
whose start-up is still on, whose drop across R1 lies outside 30 to 90 mV or whose current still
moves by more than 0.01 % over the last 10 us stops the run. The vb1 and vb2 that ref80u and
cc_mirror reach at the kept code then hold unit_cell's gates while ref80u's supply, a PWL source
that is 0 V at DC, leaves it off for the operating point and the sweep. The simulator tolerances
are tightened in the deck (reltol 1e-6, abstol 1e-15), because a current change of about 10 pA on
10 uA must be resolved.

The extracted netlist renames its devices, so the bench cannot ask M1 to M3 for their
saturation voltages. It holds a replica of each device at the cell's own node voltages
(through voltage-controlled sources on xdut.src, xdut.tail and outp), and takes the margin
Vds - Vdsat and the small-signal values from the replicas. The margins below are therefore
from the extracted runs.

| corner | trim code | ref80u's current (uA) | Rout (MOhm) | hand (MOhm) | M1 margin (mV) | M2 margin (mV) | M3 margin (mV) | cell current (uA) | vb2 (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt_m40 | 7 | 80.47 | 773 | 690 | 368 | 153 | 332 | 9.91 | 1536 |
| tt_27 | 6 | 82.10 | 757 | 677 | 265 | 197 | 283 | 10.09 | 1462 |
| tt_125 | 7 | 80.55 | 447 | 394 | 138 | 254 | 220 | 9.83 | 1360 |
| ss_m40 | 1 | 81.60 | 596 | 518 | 369 | 98 | 370 | 10.04 | 1574 |
| ss_27 | 1 | 81.39 | 694 | 609 | 268 | 146 | 318 | 10.00 | 1498 |
| ss_125 | 1 | 81.86 | 419 | 365 | 137 | 202 | 252 | 9.98 | 1400 |
| ff_m40 | 14 | 81.03 | 854 | 773 | 363 | 209 | 291 | 9.98 | 1501 |
| ff_27 | 14 | 80.63 | 810 | 730 | 264 | 254 | 245 | 9.91 | 1423 |
| ff_125 | 14 | 80.93 | 422 | 373 | 135 | 305 | 187 | 9.88 | 1323 |

All figures are from `signoff sim signoff/dac10.toml rout` at commit ab426a9, which ran all nine
corners of the full table on the extracted unit_cell, ref80u and cc_mirror (4 min 21 s on this
machine, the corners side by side). The five corners of the short form are repeated by every CI
run and gave the same figures there. The specification's 50 MOhm holds with a factor of 8.4 to
spare at the worst corner, ss_125, and M1 has its least margin at ff_125 (135 mV). ref80u's
trimmed current lies within 1.04 % of its target at every corner (tt_m40, -1.04 %).

M1's margin falls with temperature, because its saturation voltage rises while Vb2, the sum
of two diode voltages in cc_mirror, falls. M2's margin is least at ss_m40 (98 mV), where Vb2 is
highest. The design rule of at least 100 mV applies to M1, which sets the output resistance.

Before ref80u existed, the bench fed cc_mirror from bench sources of 80 uA and 2.5 uA, and the
same nine corners gave 430 to 873 MOhm (`signoff run signoff/dac10.toml` at commit 985a4a1).

## Crossing corners

The rout bench was run once outside CI at the crossings of signoff/dac10_crossings.toml
(`signoff sim signoff/dac10_crossings.toml rout` at commit ab426a9), all at 1.8 V, because the
specification gives no supply range.

| corner | trim code | Rout (MOhm) | M1 margin (mV) | M2 margin (mV) | M3 margin (mV) |
|---|---|---|---|---|---|
| ss, -40 C, low resistors and capacitors | 14 | 605 | 370 | 99 | 370 |
| ff, 125 C, high resistors and capacitors | 1 | 409 | 134 | 303 | 187 |
| sf, 27 C | 6 | 868 | 246 | 261 | 240 |
| fs, 27 C | 6 | 587 | 284 | 132 | 326 |

The resistor corner now moves the trim code, because ref80u's resistors set its current, and the
calibration brings the cell back to about 10 uA. The crossings repeat the ss_m40 and ff_125
margins, and the sf and fs corners lie between them. No row fails there.

## Hand check

The hand value is gm3 ro3 gm2 ro2 ro1 (the thesis, section 3.1.3) with each transconductance
taken as gm + gmbs, because the sources of M2 and M3 sit above the substrate. The test
tests/test_rout_hand.py runs the bench on the extracted cells at tt_27 and requires Rout
within 25 % of the hand value. It reads 757 MOhm against 677 MOhm, a ratio of 1.12. The
product without gmbs is 526 MOhm, a ratio of 1.44, which is outside 25 %, so the body
transconductance must be kept. A factor of 2 either way fails the test.

## Open points

- The bias comes from ref80u and cc_mirror at the calibrated code, not yet from dac10's own
  bias lines, which the rout row will read once dac10 is laid out.
- The crossing corners of the blocks still to come stand on the pending list as
  veegrid:run:crossings.
