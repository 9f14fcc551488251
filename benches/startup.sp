* startup: ref80u from a 1 us supply ramp, with its amplifier's offset at +3 sigma and at -3 sigma

* trim code, and the offset at 3 sigma from the sizing file
.param code = 8
.param offset = {ref80u_offset_3sigma_mv * 1e-3}

* the target is held to 0.05 %, which needs a tighter reltol than the default
.option reltol=1e-4

Vdd vdda 0 dc {vdd} pwl(0 0 1u {vdd})
Vref offset_ref 0 dc {offset}
Vsupply supply_ref 0 dc {vdd}

* the trim bits follow the supply, so that no input stands above it during a ramp
Et0 t0 0 vdda 0 {code - 2 * floor(code / 2)}
Et1 t1 0 vdda 0 {floor(code / 2) - 2 * floor(code / 4)}
Et2 t2 0 vdda 0 {floor(code / 4) - 2 * floor(code / 8)}
Et3 t3 0 vdda 0 {floor(code / 8) - 2 * floor(code / 16)}

* iout into cc_mirror's diode, ibias into its vb2 branch. iout is read across a sense resistor,
* because the current of a 0 V source there was seen to drift by 0.3 % over 100 us of a run from
* uic while every node voltage stood still.
Rsense iout vb1 1k
Vib ibias vb2 0
Xdut t0 t1 t2 t3 iout ibias vdda 0 ref80u
Xbias vb1 vb2 0 cc_mirror

* the offset source stands across the unit in front of the amplifier's b input
Voff xdut.inb xdut.b dc {offset}

.control
set num_threads=1
* values that outlive each analysis are kept in the const plot
let supply = 0
let offset = 0
let off = 0
let target = 0
let drift = 0
let kick = 0
let drop = 0
let sense = 1000
* The target is the working point that a slower power-up reaches: the supply ramped over 20 us and
* held to 60 us, from zero. An op from zero or from guesses was seen to settle where the ladders'
* units hold volts and the kit's voltage term makes them negative resistors, and steps longer than
* 20 ns were seen to throw a ramp into that state.
tran 1n 2n uic
let const.supply = v(supply_ref)[0]
let const.offset = v(offset_ref)[0]
foreach sign 1 -1
  let const.off = $sign * const.offset
  alter voff dc = $&const.off
  alter @vdd[pwl] = [ 0 0 20u $&const.supply ]
  tran 20n 60u 0 20n uic
  let current = (v(iout) - v(vb1)) / const.sense
  let last = length(current) - 1
  let const.target = current[last]
  let const.kick = v(xdut.kick)[last]
  let const.drop = v(xdut.b)[last] - v(xdut.e8)[last]
  meas tran earlier find current at=50u
  let const.drift = abs(earlier / const.target - 1)
  if const.kick > 0.2 | const.drop < 0.03 | const.drop > 0.09 | const.drift > 1e-4
    echo "startup: no working point after the slow ramp with the offset at $&const.off V"
    quit 1
  end
  * the ramp under test, from zero as at power-up
  alter @vdd[pwl] = [ 0 0 1u $&const.supply ]
  tran 10n 30u 0 20n uic
  let current = (v(iout) - v(vb1)) / const.sense
  let err = abs(current / const.target - 1)
  wrdata startup_$sign current
  meas tran err_end find err at=30u
  if err_end > 0.01
    echo "startup: iout ends $&err_end from its working point with the offset at $&const.off V"
    quit 1
  end
  meas tran entry when err=0.01 cross=last
  let settle = 1e6 * (entry - 1u)
  if settle < 0
    let settle = 0
  end
  let offset_mv = 1e3 * const.off
  let target_ua = 1e6 * const.target
  echo "offset_mv = $&offset_mv"
  echo "target_ua = $&target_ua"
  echo "settle_us = $&settle"
end
.endc
.end
