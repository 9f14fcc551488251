* switch_rout: switch_msb on 16 unit sources, output resistance at the lowest output voltage

.option reltol=1e-6 abstol=1e-15 vntol=1e-9

* bias from the drawn cc_mirror, fed by bench currents in place of the reference
Vdd vdd 0 {vdd}
Iref vdd vb1 {dac_reference_current_ua*1e-6}
Ibranch vdd vb2 {bench_cascode_branch_ua*1e-6}
Xbias vb1 vb2 0 cc_mirror

* clk high holds the latch open, and row high turns the cell on
Vclk clk 0 {vdd}
Vrow row 0 {vdd}
Vprevious previous_row 0 0
Vcolumn column 0 0
Vout outp 0 {dac_lowest_output_v} ac 1
Voutn outn 0 {vdd}

Xdut outp outn src vb2 row previous_row column clk vdd 0 switch_msb

* the MSB cell's 16 unit sources, as in cs_array, one instance each
Xu0 src vb1 0 0 sky130_fd_pr__nfet_01v8 w={unit_cell_source_w_um} l={unit_cell_source_l_um} nf=1
Xu1 src vb1 0 0 sky130_fd_pr__nfet_01v8 w={unit_cell_source_w_um} l={unit_cell_source_l_um} nf=1
Xu2 src vb1 0 0 sky130_fd_pr__nfet_01v8 w={unit_cell_source_w_um} l={unit_cell_source_l_um} nf=1
Xu3 src vb1 0 0 sky130_fd_pr__nfet_01v8 w={unit_cell_source_w_um} l={unit_cell_source_l_um} nf=1
Xu4 src vb1 0 0 sky130_fd_pr__nfet_01v8 w={unit_cell_source_w_um} l={unit_cell_source_l_um} nf=1
Xu5 src vb1 0 0 sky130_fd_pr__nfet_01v8 w={unit_cell_source_w_um} l={unit_cell_source_l_um} nf=1
Xu6 src vb1 0 0 sky130_fd_pr__nfet_01v8 w={unit_cell_source_w_um} l={unit_cell_source_l_um} nf=1
Xu7 src vb1 0 0 sky130_fd_pr__nfet_01v8 w={unit_cell_source_w_um} l={unit_cell_source_l_um} nf=1
Xu8 src vb1 0 0 sky130_fd_pr__nfet_01v8 w={unit_cell_source_w_um} l={unit_cell_source_l_um} nf=1
Xu9 src vb1 0 0 sky130_fd_pr__nfet_01v8 w={unit_cell_source_w_um} l={unit_cell_source_l_um} nf=1
Xu10 src vb1 0 0 sky130_fd_pr__nfet_01v8 w={unit_cell_source_w_um} l={unit_cell_source_l_um} nf=1
Xu11 src vb1 0 0 sky130_fd_pr__nfet_01v8 w={unit_cell_source_w_um} l={unit_cell_source_l_um} nf=1
Xu12 src vb1 0 0 sky130_fd_pr__nfet_01v8 w={unit_cell_source_w_um} l={unit_cell_source_l_um} nf=1
Xu13 src vb1 0 0 sky130_fd_pr__nfet_01v8 w={unit_cell_source_w_um} l={unit_cell_source_l_um} nf=1
Xu14 src vb1 0 0 sky130_fd_pr__nfet_01v8 w={unit_cell_source_w_um} l={unit_cell_source_l_um} nf=1
Xu15 src vb1 0 0 sky130_fd_pr__nfet_01v8 w={unit_cell_source_w_um} l={unit_cell_source_l_um} nf=1

* replicas of M2 and M3 at the cell's own node voltages
* the extracted netlist renames its devices, so margins and small-signal values come from these
Esource rsource 0 src 0 1
Etail rtail 0 xdut.tail 0 1
Egate rgate 0 xdut.inp 0 1
Eout rout 0 outp 0 1
Xr2 rtail vb2 rsource 0 sky130_fd_pr__nfet_01v8 w={switch_msb_cascode_w_um} l={switch_msb_cascode_l_um} nf={switch_msb_cascode_fingers}
Xr3 rout rgate rtail 0 sky130_fd_pr__nfet_01v8 w={switch_msb_switch_w_um} l={switch_msb_switch_l_um} nf={switch_msb_switch_fingers}

.control
set num_threads=1
op
let vdsat1 = @m.xu0.msky130_fd_pr__nfet_01v8[vdsat]
let vdsat2 = @m.xr2.msky130_fd_pr__nfet_01v8[vdsat]
let vdsat3 = @m.xr3.msky130_fd_pr__nfet_01v8[vdsat]
let margin_m1_mv = 1000 * (v(src) - vdsat1)
let margin_m2_mv = 1000 * (v(xdut.tail) - v(src) - vdsat2)
let margin_m3_mv = 1000 * (v(outp) - v(xdut.tail) - vdsat3)
let gain2 = (@m.xr2.msky130_fd_pr__nfet_01v8[gm] + @m.xr2.msky130_fd_pr__nfet_01v8[gmbs]) / @m.xr2.msky130_fd_pr__nfet_01v8[gds]
let gain3 = (@m.xr3.msky130_fd_pr__nfet_01v8[gm] + @m.xr3.msky130_fd_pr__nfet_01v8[gmbs]) / @m.xr3.msky130_fd_pr__nfet_01v8[gds]
* the 16 units are alike, so ro1 is one unit's over 16
let hand_mohm = gain3 * gain2 / (16 * @m.xu0.msky130_fd_pr__nfet_01v8[gds]) / 1e6
let cell_ua = -1e6 * i(vout)
let source_mv = 1000 * v(src)
let tail_mv = 1000 * v(xdut.tail)
let gate_mv = 1000 * v(xdut.inp)
let vb2_mv = 1000 * v(vb2)
print margin_m1_mv margin_m2_mv margin_m3_mv hand_mohm cell_ua source_mv tail_mv gate_mv vb2_mv
let low = v(outp) - 0.005
let high = v(outp) + 0.005
dc vout $&low $&high 0.01
let rout_mohm = 0.01 / (i(vout)[0] - i(vout)[1]) / 1e6
print rout_mohm
* the same figure from the small-signal current at 1 Hz
ac lin 1 1 1
let rout_ac_mohm = 1 / mag(i(vout)) / 1e6
print rout_ac_mohm
.endc
.end
