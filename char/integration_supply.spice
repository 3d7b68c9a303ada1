* HOUPAD active supply current, pad held high then low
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

* averaged once each state has settled, as in the active power testbench
meas tran idd_high avg i(vdd) from=30u to=40u
meas tran idd_low avg i(vdd) from=70u to=80u
let idd_high_na = -1e9 * idd_high
let idd_low_na = -1e9 * idd_low
let idd_na = (idd_high_na + idd_low_na + abs(idd_high_na - idd_low_na)) / 2
let active_nw = vsup * idd_na
echo "idd_high_na = $&idd_high_na"
echo "idd_low_na = $&idd_low_na"
echo "idd_na = $&idd_na"
echo "active_nw = $&active_nw"
.endc
.end
