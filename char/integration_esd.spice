* HOUPAD ESD network currents, PAD held 0.5 V above VDD and then 0.5 V below VSS
.include ../netlist/houpad.spice

.param vsup = {vdd}
.csparam vsup = {vsup}

vdd VDD 0 {vsup}
vpad PAD 0 pwl(0 0 10u 0 11u {vsup+0.5} 30u {vsup+0.5} 32u -0.5 50u -0.5)
vref refsrc 0 {vsup/2}
rref refsrc REF 100k
ven ensrc 0 {vsup}
ren ensrc EN 10k
cop OUTP 0 10f
con OUTN 0 10f

xdut PAD REF EN OUTP OUTN VDD 0 houpad

.option chgtol=1e-17

.control
* Diode currents run from anode to cathode. The resistor current is what the pad takes
* less the primary clamps, because nothing else draws on PAD at DC.
save v(pad) v(xdut.padi) i(vpad)
+ @d.xdut.xesd.xdp1.dsky130_fd_pr__diode_pd2nw_05v5[id] @d.xdut.xesd.xdn1.dsky130_fd_pr__diode_pw2nd_05v5[id]
+ @d.xdut.xesd.xdp2.dsky130_fd_pr__diode_pd2nw_05v5[id] @d.xdut.xesd.xdn2.dsky130_fd_pr__diode_pw2nd_05v5[id]
tran 10n 50u 0 100n

let pad = -i(vpad)
let primary = @d.xdut.xesd.xdp1.dsky130_fd_pr__diode_pd2nw_05v5[id] - @d.xdut.xesd.xdn1.dsky130_fd_pr__diode_pw2nd_05v5[id]
let secondary = @d.xdut.xesd.xdp2.dsky130_fd_pr__diode_pd2nw_05v5[id] - @d.xdut.xesd.xdn2.dsky130_fd_pr__diode_pw2nd_05v5[id]
let resistor = pad - primary
let overshoot = v(xdut.padi) - (v(xdut.padi) gt 0) * vsup

* magnitudes in uA and mV, each state just before its end
let index = 0
foreach state high low
  let when = 29.9u + 20u * index
  let index = index + 1
  meas tran pad_a find pad at=$&when
  meas tran primary_a find primary at=$&when
  meas tran resistor_a find resistor at=$&when
  meas tran secondary_a find secondary at=$&when
  meas tran padi_v find overshoot at=$&when
  set pad_$state = $&pad_a
  set primary_$state = $&primary_a
  set resistor_$state = $&resistor_a
  set secondary_$state = $&secondary_a
  set padi_$state = $&padi_v
end

let pad_high_ua = 1e6 * abs($pad_high)
let primary_high_ua = 1e6 * abs($primary_high)
let resistor_high_ua = 1e6 * abs($resistor_high)
let secondary_high_ua = 1e6 * abs($secondary_high)
let padi_high_mv = 1e3 * abs($padi_high)
let pad_low_ua = 1e6 * abs($pad_low)
let primary_low_ua = 1e6 * abs($primary_low)
let resistor_low_ua = 1e6 * abs($resistor_low)
let secondary_low_ua = 1e6 * abs($secondary_low)
let padi_low_mv = 1e3 * abs($padi_low)
echo "pad_high_ua = $&pad_high_ua"
echo "primary_high_ua = $&primary_high_ua"
echo "resistor_high_ua = $&resistor_high_ua"
echo "secondary_high_ua = $&secondary_high_ua"
echo "padi_high_mv = $&padi_high_mv"
echo "pad_low_ua = $&pad_low_ua"
echo "primary_low_ua = $&primary_low_ua"
echo "resistor_low_ua = $&resistor_low_ua"
echo "secondary_low_ua = $&secondary_low_ua"
echo "padi_low_mv = $&padi_low_mv"
.endc
.end
