* HOUPAD in-band return, pad back to mid-supply 2 us after each edge
.include ../netlist/houpad.spice

.param vsup = {vdd}
.csparam vsup = {vsup}

vdd VDD 0 {vsup}
vpad padsrc 0 pwl(0 0 20u 0 20.1u {vsup} 22.1u {vsup} 22.2u {vsup/2} 40u {vsup/2} 40.1u 0 42.1u 0
+ 42.2u {vsup/2} 60u {vsup/2})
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
tran 10n 60u 0 20n

* the latch must keep each new state with the pad inside the band
set times = ( 19.9u 25u 39.9u 45u 59.9u )
set pad = ( 0 1 1 0 0 )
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

* exactly one edge each way on each output after the enable
let late = time gt 10u
let above_p = (v(outp) gt vhalf)
let above_n = (v(outn) gt vhalf)
let last = length(above_p) - 1
* A count taken as mean times length can land just off a whole number, so it is rounded.
let toggles_p = floor(mean(abs(above_p[1,last] - above_p[0,last - 1]) * late[1,last]) * last + 0.5)
let toggles_n = floor(mean(abs(above_n[1,last] - above_n[0,last - 1]) * late[1,last]) * last + 0.5)
let errors = errors + abs(toggles_p - 2) + abs(toggles_n - 2)
echo "toggles_p = $&toggles_p"
echo "toggles_n = $&toggles_n"
echo "errors = $&errors"
.endc
.end
