* rout: unit_cell output resistance at the lowest output voltage

.option reltol=1e-6 abstol=1e-15 vntol=1e-9

* bias from the drawn cc_mirror, fed by bench currents in place of the reference
Vdd vdd 0 {vdd}
Iref vdd vb1 {dac_reference_current_ua*1e-6}
Ibranch vdd vb2 {bench_cascode_branch_ua*1e-6}
Xbias vb1 vb2 0 cc_mirror
Vinp inp 0 {vdd}
Vinn inn 0 0
Vout outp 0 {dac_lowest_output_v}
Voutn outn 0 {vdd}

Xdut outp outn inp inn vb1 vb2 0 unit_cell

* replicas of M1, M2 and M3 at the cell's own node voltages
* the extracted netlist renames its devices, so margins and small-signal values come from these
Esource rsource 0 xdut.src 0 1
Etail rtail 0 xdut.tail 0 1
Eout rout 0 outp 0 1
Xr1 rsource vb1 0 0 sky130_fd_pr__nfet_01v8 w={unit_cell_source_w_um} l={unit_cell_source_l_um} nf=1
Xr2 rtail vb2 rsource 0 sky130_fd_pr__nfet_01v8 w={unit_cell_cascode_w_um} l={unit_cell_cascode_l_um} nf=1
Xr3 rout inp rtail 0 sky130_fd_pr__nfet_01v8 w={unit_cell_switch_w_um} l={unit_cell_switch_l_um} nf=1

.control
set num_threads=1
op
let vdsat1 = @m.xr1.msky130_fd_pr__nfet_01v8[vdsat]
let vdsat2 = @m.xr2.msky130_fd_pr__nfet_01v8[vdsat]
let vdsat3 = @m.xr3.msky130_fd_pr__nfet_01v8[vdsat]
let margin_m1_mv = 1000 * (v(xdut.src) - vdsat1)
let margin_m2_mv = 1000 * (v(xdut.tail) - v(xdut.src) - vdsat2)
let margin_m3_mv = 1000 * (v(outp) - v(xdut.tail) - vdsat3)
let gain2 = (@m.xr2.msky130_fd_pr__nfet_01v8[gm] + @m.xr2.msky130_fd_pr__nfet_01v8[gmbs]) / @m.xr2.msky130_fd_pr__nfet_01v8[gds]
let gain3 = (@m.xr3.msky130_fd_pr__nfet_01v8[gm] + @m.xr3.msky130_fd_pr__nfet_01v8[gmbs]) / @m.xr3.msky130_fd_pr__nfet_01v8[gds]
let hand_mohm = gain3 * gain2 / @m.xr1.msky130_fd_pr__nfet_01v8[gds] / 1e6
let plain2 = @m.xr2.msky130_fd_pr__nfet_01v8[gm] / @m.xr2.msky130_fd_pr__nfet_01v8[gds]
let plain3 = @m.xr3.msky130_fd_pr__nfet_01v8[gm] / @m.xr3.msky130_fd_pr__nfet_01v8[gds]
let hand_plain_mohm = plain3 * plain2 / @m.xr1.msky130_fd_pr__nfet_01v8[gds] / 1e6
let cell_ua = -1e6 * i(vout)
let source_mv = 1000 * v(xdut.src)
let tail_mv = 1000 * v(xdut.tail)
let vb2_mv = 1000 * v(vb2)
print margin_m1_mv margin_m2_mv margin_m3_mv hand_mohm hand_plain_mohm cell_ua source_mv tail_mv vb2_mv
let low = v(outp) - 0.005
let high = v(outp) + 0.005
dc vout $&low $&high 0.01
let rout_mohm = 0.01 / (i(vout)[0] - i(vout)[1]) / 1e6
print rout_mohm
.endc
.end
