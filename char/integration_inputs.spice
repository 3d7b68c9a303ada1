* HOUPAD input currents of PAD and REF, pad low, high and at mid-supply, enabled and disabled
.include ../netlist/houpad.spice

.param vsup = {vdd}
.csparam vsup = {vsup}

* Both pins are driven straight from their sources, so the source currents are the pin currents.
vdd VDD 0 {vsup}
vpad PAD 0 pwl(0 0 100u 0 100.1u {vsup} 200u {vsup} 200.1u {vsup/2} 300u {vsup/2}
+ 300.1u 0 700u 0 700.1u {vsup} 1100u {vsup} 1100.1u {vsup/2} 1500u {vsup/2})
vref REF 0 {vsup/2}
ven ensrc 0 pwl(0 {vsup} 300u {vsup} 300.1u 0)
ren ensrc EN 10k
cop OUTP 0 10f
con OUTN 0 10f

xdut PAD REF EN OUTP OUTN VDD 0 houpad

* The currents are picoamps, so abstol is lowered from its 1 pA default.
.option chgtol=1e-17 abstol=1e-16

.control
tran 10n 1500u 0 50n

* Current into the pin in pA, over the last 20 us of each state. XP takes some 60 us to
* settle at ss_cold after a pad edge and some 400 us to discharge after a disable, and REF
* carries its displacement current meanwhile, so the states are 100 us long enabled and
* 400 us disabled.
let stops = vector(6)
let stops[0] = 100u
let stops[1] = 200u
let stops[2] = 300u
let stops[3] = 700u
let stops[4] = 1100u
let stops[5] = 1500u
let index = 0
foreach state low_on_pa high_on_pa mid_on_pa low_off_pa high_off_pa mid_off_pa
  let stop = stops[index]
  let begin = stop - 20u
  meas tran pad_avg avg i(vpad) from=$&begin to=$&stop
  meas tran ref_avg avg i(vref) from=$&begin to=$&stop
  let pad_pa = -1e12 * pad_avg
  let ref_pa = -1e12 * ref_avg
  echo "pad_$state = $&pad_pa"
  echo "ref_$state = $&ref_pa"
  let index = index + 1
end
.endc
.end
