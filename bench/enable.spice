* HOUPAD enable, EN rising twice with a disable between, pad held high, then held low
.include ../netlist/houpad.spice

.param vsup = {vdd}
.csparam vsup = {vsup}

vdd VDD 0 {vsup}
vpad padsrc 0 dc {vsup}
rpad padsrc PAD 10k
vref refsrc 0 {vsup/2}
rref refsrc REF 100k
ven ensrc 0 pwl(0 0 2u 0 2.1u {vsup} 20u {vsup} 20.1u 0 45u 0 45.1u {vsup})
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
let toff = 20u

* The first enable starts from the operating point, where gmin sets any node that nothing
* drives. The second starts from the state that 25 us of power-down leaves, so the worse
* of the two is judged.
foreach level 1 0
  let padv = $level * vsup
  alter vpad dc = $&padv
  tran 5n 65u 0 10n
  meas tran en_first when v(en)=$&vhalf rise=1
  meas tran en_second when v(en)=$&vhalf rise=2

  * output that follows the pad, and the one held low
  let follow = $level * v(outp) + (1 - $level) * v(outn)
  let other = $level * v(outn) + (1 - $level) * v(outp)

  * settled at the first sample after the last one with either output on the wrong side
  * of 10 or 90 %
  let last = length(time) - 1
  let wrong = ((follow lt vhigh) + (other gt vlow)) gt 0
  let first = (time ge en_first) * (time lt toff)
  let second = time ge en_second
  let settle_first = 1e6 * (vecmax(time[1,last] * wrong[0,last - 1] * first[1,last]) - en_first)
  let settle_second = 1e6 * (vecmax(time[1,last] * wrong[0,last - 1] * second[1,last]) - en_second)

  * pulses, counted as rises over the run of each enable
  let high_follow = follow gt vhalf
  let high_other = other gt vlow
  let rise_follow = high_follow[1,last] gt high_follow[0,last - 1]
  let rise_other = high_other[1,last] gt high_other[0,last - 1]
  let in_first = time[1,last] lt toff
  * A count taken as mean times length can land just off a whole number, so it is rounded.
  let follow_first = floor(mean(rise_follow * in_first) * last + 0.5)
  let follow_second = floor(mean(rise_follow * (1 - in_first)) * last + 0.5)
  let other_first = floor(mean(rise_other * in_first) * last + 0.5)
  let other_second = floor(mean(rise_other * (1 - in_first)) * last + 0.5)
  let glitches_first = other_first + (follow_first gt 1) * (follow_first - 1)
  let glitches_second = other_second + (follow_second gt 1) * (follow_second - 1)

  set settle_first_$level = $&settle_first
  set settle_second_$level = $&settle_second
  set glitches_first_$level = $&glitches_first
  set glitches_second_$level = $&glitches_second
end

* worst of pad state and enable
let high_first = $settle_first_1
let high_second = $settle_second_1
let low_first = $settle_first_0
let low_second = $settle_second_0
let settle_high_us = (high_first + high_second + abs(high_first - high_second)) / 2
let settle_low_us = (low_first + low_second + abs(low_first - low_second)) / 2
let settle_first_us = (high_first + low_first + abs(high_first - low_first)) / 2
let settle_second_us = (high_second + low_second + abs(high_second - low_second)) / 2
let settle_us = (settle_high_us + settle_low_us + abs(settle_high_us - settle_low_us)) / 2
let glitches_first = $glitches_first_1 + $glitches_first_0
let glitches_second = $glitches_second_1 + $glitches_second_0
let glitches = (glitches_first + glitches_second + abs(glitches_first - glitches_second)) / 2
echo "settle_high_us = $&settle_high_us"
echo "settle_low_us = $&settle_low_us"
echo "settle_first_us = $&settle_first_us"
echo "settle_second_us = $&settle_second_us"
echo "settle_us = $&settle_us"
echo "glitches_first = $&glitches_first"
echo "glitches_second = $&glitches_second"
echo "glitches = $&glitches"
.endc
.end
