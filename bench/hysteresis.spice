* HOUPAD hysteresis, slow pad ramp up then down
.include ../netlist/houpad.spice

.param vsup = {vdd}
.csparam vsup = {vsup}

vdd VDD 0 {vsup}
vpad padsrc 0 pwl(0 0 20u 0 1.02m {vsup} 1.04m {vsup} 2.04m 0)
rpad padsrc PAD 10k
vref refsrc 0 {vsup/2}
rref refsrc REF 100k
ven ensrc 0 {vsup}
ren ensrc EN 10k
cop OUTP 0 10f
con OUTN 0 10f

xdut PAD REF EN OUTP OUTN VDD 0 houpad

* The default chgtol exceeds the charge on the output nodes, so a long step could jump
* across a whole ff_hot edge and leave a both-high point or a false toggle that the circuit
* never shows.
.option chgtol=1e-17

.control
* a latch that never switches leaves these presets in place
let utp = -1
let ltp = -1
let vhalf = vsup / 2

* 0.4 mV/us, so a 1 us output delay at ss_cold moves a switching point by under 0.5 mV
tran 100n 2.04m 0 1u
meas tran utp find v(pad) when v(outp)=$&vhalf rise=1
meas tran ltp find v(pad) when v(outp)=$&vhalf fall=1

* one clean toggle each way on each output, never both high, wide enough
let last = length(time) - 1
let highp = v(outp) gt vhalf
let highn = v(outn) gt vhalf
let rising = time[1,last] lt 1.03m
* A count taken as mean times length can land just off a whole number, so it is rounded.
let rises_p = floor(mean((highp[1,last] gt highp[0,last - 1]) * rising) * last + 0.5)
let falls_p = floor(mean((highp[1,last] lt highp[0,last - 1]) * (1 - rising)) * last + 0.5)
let falls_n = floor(mean((highn[1,last] lt highn[0,last - 1]) * rising) * last + 0.5)
let rises_n = floor(mean((highn[1,last] gt highn[0,last - 1]) * (1 - rising)) * last + 0.5)
let toggles = floor(mean(abs(highp[1,last] - highp[0,last - 1]) + abs(highn[1,last] - highn[0,last - 1])) * last + 0.5)
let both = vecmax(highp * highn)
let single = (rises_p eq 1) * (falls_p eq 1) * (rises_n eq 1) * (falls_n eq 1) * (toggles eq 4)
let switched = (utp gt 0) * (ltp gt 0)
let width = (utp - ltp) * switched
let correct = switched * single * (1 - both) * (width gt 20m)

let width_mv = 1e3 * width
let utp_mv = 1e3 * utp
let ltp_mv = 1e3 * ltp
* a stuck latch has no centre, so it reports a full-supply offset
let offset_mv = 1e3 * (((utp + ltp) / 2 - vhalf) * switched + vsup * (1 - switched))
echo "width_mv = $&width_mv"
echo "offset_mv = $&offset_mv"
echo "utp_mv = $&utp_mv"
echo "ltp_mv = $&ltp_mv"
echo "correct = $&correct"
.endc
.end
