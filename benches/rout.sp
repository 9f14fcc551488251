* rout: unit_cell output resistance at the lowest output voltage, biased from ref80u and cc_mirror at the calibrated trim code

* The bias comes from ref80u feeding cc_mirror. The trim code is picked here by the rule of
* veegrid.calibrate (doc/reference.md, Calibration): code 8, the code that the ladders' drawn
* ratios give, clamped to 0 to 15, and its neighbour toward the target, keeping the nearer. Every
* reading is a power-up from zero, the supply ramped over 20 us and held to 60 us, because an
* operating point of the extracted ref80u was seen to settle at a wrong point at ss_m40, with
* 0.37 V across R1 and 261 uA. All readings of one run share its mismatch draw.
* Then ref80u's supply, a PWL source that is 0 V at DC, leaves it off, and unit_cell's gates are
* held at the vb1 and vb2 of the kept code while its output is swept.

.option reltol=1e-6 abstol=1e-15 vntol=1e-9

Vdd vdda 0 pwl(0 0 20u {vdd})
Vtarget target_ref 0 dc {ref80u_target_ua}
Vbase base_ref 0 dc {trim_base_units}

* the trim bits follow the supply; their gains are set by the search
Et0 t0 0 vdda 0 0
Et1 t1 0 vdda 0 0
Et2 t2 0 vdda 0 0
Et3 t3 0 vdda 0 1

* iout is read across a sense resistor into cc_mirror's diode, ibias into its vb2 branch
Rsense iout vb1 1k
Vib ibias vb2 0
Xref t0 t1 t2 t3 iout ibias vdda 0 ref80u
Xbias vb1 vb2 0 cc_mirror

* unit_cell, its gates held at the bias of the kept code
Vg1 g1 0 dc 0
Vg2 g2 0 dc 0
Vinp inp 0 {vdd}
Vinn inn 0 0
Vout outp 0 {dac_lowest_output_v}
Voutn outn 0 {vdd}

Xdut outp outn inp inn g1 g2 0 unit_cell

* replicas of M1, M2 and M3 at the cell's own node voltages
* the extracted netlist renames its devices, so margins and small-signal values come from these
Esource rsource 0 xdut.src 0 1
Etail rtail 0 xdut.tail 0 1
Eout rout 0 outp 0 1
Xr1 rsource g1 0 0 sky130_fd_pr__nfet_01v8 w={unit_cell_source_w_um} l={unit_cell_source_l_um} nf=1
Xr2 rtail g2 rsource 0 sky130_fd_pr__nfet_01v8 w={unit_cell_cascode_w_um} l={unit_cell_cascode_l_um} nf=1
Xr3 rout inp rtail 0 sky130_fd_pr__nfet_01v8 w={unit_cell_switch_w_um} l={unit_cell_switch_l_um} nf=1

.control
set num_threads=1
* values that outlive each analysis are kept in the const plot
let target = 0
let base = 0
let code = 8
let computed = 0
let ideal = 0
let neighbour = -1
let current = 0
let best = 0
let i1 = 0
let i2 = 0
let i3 = 0
let vb1_2 = 0
let vb2_2 = 0
let vb1_3 = 0
let vb2_3 = 0
let kept_code = 0
let kept_ua = 0
let kept_vb1 = 0
let kept_vb2 = 0
let drift = 0
let kick = 0
let drop = 0
foreach step 1 2 3
  if $step = 3
    if const.neighbour < 0 | const.neighbour > 15
      break
    end
    let const.code = const.neighbour
  end
  let b0 = const.code - 2 * floor(const.code / 2)
  let b1 = floor(const.code / 2) - 2 * floor(const.code / 4)
  let b2 = floor(const.code / 4) - 2 * floor(const.code / 8)
  let b3 = floor(const.code / 8) - 2 * floor(const.code / 16)
  alter et0 gain = $&b0
  alter et1 gain = $&b1
  alter et2 gain = $&b2
  alter et3 gain = $&b3
  tran 20n 60u 0 20n uic
  let const.target = 1e-6 * v(target_ref)[0]
  let const.base = v(base_ref)[0]
  let reading = (v(iout) - v(vb1)) / 1000
  let last = length(reading) - 1
  let const.current = reading[last]
  let const.kick = v(xref.kick)[last]
  let const.drop = v(xref.b)[last] - v(xref.e8)[last]
  meas tran earlier find reading at=50u
  let const.drift = abs(earlier / const.current - 1)
  if const.kick > 0.2 | const.drop < 0.03 | const.drop > 0.09 | const.drift > 1e-4
    echo "rout: ref80u reached no working point at code $&const.code"
    quit 1
  end
  if $step = 1
    let const.i1 = const.current
    * the code that the drawn ratios give: the current scales as 1 / (base + code)
    let const.ideal = (const.base + 8) * const.current / const.target - const.base
    let const.computed = floor(const.ideal + 0.5)
    if const.computed < 0
      let const.computed = 0
    end
    if const.computed > 15
      let const.computed = 15
    end
    let const.code = const.computed
  end
  if $step = 2
    let const.i2 = const.current
    let const.vb1_2 = v(vb1)[last]
    let const.vb2_2 = v(vb2)[last]
    * a current above the target needs more units in series
    if const.current > const.target
      let const.neighbour = const.code + 1
    else
      let const.neighbour = const.code - 1
    end
  end
  if $step = 3
    let const.i3 = const.current
    let const.vb1_3 = v(vb1)[last]
    let const.vb2_3 = v(vb2)[last]
  end
end
let const.kept_code = const.computed
let const.kept_ua = 1e6 * const.i2
let const.kept_vb1 = const.vb1_2
let const.kept_vb2 = const.vb2_2
if const.i3 > 0
  if abs(const.i3 / const.target - 1) < abs(const.i2 / const.target - 1)
    let const.kept_code = const.neighbour
    let const.kept_ua = 1e6 * const.i3
    let const.kept_vb1 = const.vb1_3
    let const.kept_vb2 = const.vb2_3
  end
end
let trim_code = const.kept_code
let iref_ua = const.kept_ua
let trim_error_pct = 100 * (const.kept_ua / (1e6 * const.target) - 1)
let vb1_mv = 1000 * const.kept_vb1
echo "trim_code = $&trim_code"
echo "iref_ua = $&iref_ua"
echo "trim_error_pct = $&trim_error_pct"
echo "vb1_mv = $&vb1_mv"

* the cell, biased at the kept code, with ref80u off
alter vg1 dc = $&const.kept_vb1
alter vg2 dc = $&const.kept_vb2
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
let vb2_mv = 1000 * v(g2)
print margin_m1_mv margin_m2_mv margin_m3_mv hand_mohm hand_plain_mohm cell_ua source_mv tail_mv vb2_mv
let low = v(outp) - 0.005
let high = v(outp) + 0.005
dc vout $&low $&high 0.01
let rout_mohm = 0.01 / (i(vout)[0] - i(vout)[1]) / 1e6
print rout_mohm
.endc
.end
