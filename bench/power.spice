* HOUPAD active power, pad held high then low
.include ../netlist/houpad.spice

.param vsup = {vdd}
.csparam vsup = {vsup}

vdd VDD 0 {vsup}
vpad padsrc 0 pwl(0 {vsup} 40u {vsup} 40.1u 0)
rpad padsrc PAD 10k
vref refsrc 0 {vsup/2}
rref refsrc REF 100k
ven ensrc 0 pwl(0 0 1u 0 1.1u {vsup})
ren ensrc EN 10k
cop OUTP 0 10f
con OUTN 0 10f

xdut PAD REF EN OUTP OUTN VDD 0 houpad

.control
tran 10n 80u 0 50n

* supply current averaged once each state has settled
meas tran idd_high avg i(vdd) from=30u to=40u
meas tran idd_low avg i(vdd) from=70u to=80u
let power_high_nw = -1e9 * vsup * idd_high
let power_low_nw = -1e9 * vsup * idd_low
let active_nw = (power_high_nw + power_low_nw + abs(power_high_nw - power_low_nw)) / 2
echo "power_high_nw = $&power_high_nw"
echo "power_low_nw = $&power_low_nw"
echo "active_nw = $&active_nw"
.endc
.end
