* HOUPAD function, three rail-to-rail pad cycles
.include ../netlist/houpad.spice

.param vsup = {vdd}
.csparam vsup = {vsup}

vdd VDD 0 {vsup}
vpad padsrc 0 pwl(0 0 20u 0 20.1u {vsup} 30u {vsup} 30.1u 0 40u 0 40.1u {vsup} 50u {vsup} 50.1u 0
+ 60u 0 60.1u {vsup} 70u {vsup} 70.1u 0)
rpad padsrc PAD 10k
vref refsrc 0 {vsup/2}
rref refsrc REF 100k
ven ensrc 0 pwl(0 0 1u 0 1.1u {vsup})
ren ensrc EN 10k
cop OUTP 0 10f
con OUTN 0 10f

xdut PAD REF EN OUTP OUTN VDD 0 houpad

* The default chgtol exceeds the charge on the output nodes, so a long step could jump
* across a whole ff_hot edge and leave a both-high point or a false toggle that the circuit
* never shows.
.option chgtol=1e-17

.control
let vhalf = vsup / 2
tran 10n 80u 0 20n

* early and late in every half cycle, after the enable has settled
set times = ( 15u 19.9u 25u 29.9u 35u 39.9u 45u 49.9u 55u 59.9u 65u 69.9u 75u 79.9u )
set pad = ( 0 0 1 1 0 0 1 1 0 0 1 1 0 0 )
let errors = 0
let k = 0
foreach t $times
  let k = k + 1
  let high = $pad[$&k]
  meas tran outp_now find v(outp) at=$t
  meas tran outn_now find v(outn) at=$t
  let wrong_p = high * (outp_now lt 0.9 * vsup) + (1 - high) * (outp_now gt 0.1 * vsup)
  let wrong_n = (1 - high) * (outn_now lt 0.9 * vsup) + high * (outn_now gt 0.1 * vsup)
  let errors = errors + wrong_p + wrong_n
end

* both outputs high at any instant
let both = vecmax((v(outp) gt vhalf) * (v(outn) gt vhalf))
let errors = errors + both
echo "errors = $&errors"
.endc
.end
