* HOUPAD delay, rail-to-rail pad steps with 100 ns edges
.include ../netlist/houpad.spice

.param vsup = {vdd}
.csparam vsup = {vsup}

vdd VDD 0 {vsup}
vpad padsrc 0 pwl(0 0 20u 0 20.1u {vsup} 40u {vsup} 40.1u 0)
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
tran 5n 60u 0 10n

* pad mid-swing to output 50 %, both edges and both outputs
* An output that never crosses keeps its preset of 1 s, far above any limit.
let rise_p = 1
let rise_n = 1
let fall_p = 1
let fall_n = 1
meas tran rise_p trig v(pad) val=$&vhalf rise=1 td=15u targ v(outp) val=$&vhalf rise=1 td=15u
meas tran rise_n trig v(pad) val=$&vhalf rise=1 td=15u targ v(outn) val=$&vhalf fall=1 td=15u
meas tran fall_p trig v(pad) val=$&vhalf fall=1 td=35u targ v(outp) val=$&vhalf fall=1 td=35u
meas tran fall_n trig v(pad) val=$&vhalf fall=1 td=35u targ v(outn) val=$&vhalf rise=1 td=35u
let delays = vector(4)
let delays[0] = rise_p
let delays[1] = rise_n
let delays[2] = fall_p
let delays[3] = fall_n
let tpd_us = 1e6 * vecmax(delays)

* gated supply dip while the outputs switch
meas tran vddg_idle find v(xdut.xcore.vddg) at=19u
meas tran vddg_low min v(xdut.xcore.vddg) from=19u to=60u
let vddg_droop_mv = 1e3 * (vddg_idle - vddg_low)

echo "tpd_us = $&tpd_us"
echo "vddg_droop_mv = $&vddg_droop_mv"
.endc
.end
