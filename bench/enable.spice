* HOUPAD enable, EN rising with the pad held high, then held low
.include ../netlist/houpad.spice

.param vsup = {vdd}
.csparam vsup = {vsup}

vdd VDD 0 {vsup}
vpad padsrc 0 dc {vsup}
rpad padsrc PAD 10k
vref refsrc 0 {vsup/2}
rref refsrc REF 100k
ven ensrc 0 pwl(0 0 2u 0 2.1u {vsup})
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
let vlow = 0.1 * vsup
let vhigh = 0.9 * vsup
let tend = 30u

* each run starts from the powered-down operating point
tran 5n 30u 0 10n
* an output that never crosses leaves these presets
let settle_hi = tend
let settle_lo = 0
meas tran en_mid when v(en)=$&vhalf rise=1
meas tran settle_hi when v(outp)=$&vhigh rise=last
meas tran settle_lo when v(outn)=$&vlow fall=last
let last = length(v(outp)) - 1
let stuck = (v(outp)[last] lt vhigh) + (v(outn)[last] gt vlow)
let settled = (settle_hi + settle_lo + abs(settle_hi - settle_lo)) / 2
let settle_high_us = 1e6 * (settled - en_mid + stuck * tend)
let above_p = v(outp) gt vhalf
let above_n = v(outn) gt vlow
* A count taken as mean times length can land just off a whole number, so it is rounded.
let rises_p = floor(mean(above_p[1,last] gt above_p[0,last - 1]) * last + 0.5)
let rises_n = floor(mean(above_n[1,last] gt above_n[0,last - 1]) * last + 0.5)
let glitches_high = rises_n + (rises_p gt 1) * (rises_p - 1)
set settle_high_us = $&settle_high_us
set glitches_high = $&glitches_high

alter vpad dc = 0
tran 5n 30u 0 10n
let settle_hi = tend
let settle_lo = 0
meas tran en_mid when v(en)=$&vhalf rise=1
meas tran settle_hi when v(outn)=$&vhigh rise=last
meas tran settle_lo when v(outp)=$&vlow fall=last
let last = length(v(outn)) - 1
let stuck = (v(outn)[last] lt vhigh) + (v(outp)[last] gt vlow)
let settled = (settle_hi + settle_lo + abs(settle_hi - settle_lo)) / 2
let settle_low_us = 1e6 * (settled - en_mid + stuck * tend)
let above_n = v(outn) gt vhalf
let above_p = v(outp) gt vlow
let rises_n = floor(mean(above_n[1,last] gt above_n[0,last - 1]) * last + 0.5)
let rises_p = floor(mean(above_p[1,last] gt above_p[0,last - 1]) * last + 0.5)
let glitches_low = rises_p + (rises_n gt 1) * (rises_n - 1)

let settle_us = ($settle_high_us + settle_low_us + abs($settle_high_us - settle_low_us)) / 2
let glitches = $glitches_high + glitches_low
echo "settle_high_us = $settle_high_us"
echo "settle_low_us = $&settle_low_us"
echo "settle_us = $&settle_us"
echo "glitches = $&glitches"
.endc
.end
