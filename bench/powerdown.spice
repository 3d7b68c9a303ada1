* HOUPAD power-down current and outputs, pad held high then low
.include ../netlist/houpad.spice

.param vsup = {vdd}
.csparam vsup = {vsup}

vdd VDD 0 {vsup}
vpad padsrc 0 dc {vsup}
rpad padsrc PAD 10k
vref refsrc 0 {vsup/2}
rref refsrc REF 100k
ven ensrc 0 dc 0
ren ensrc EN 10k
cop OUTP 0 10f
con OUTN 0 10f

xdut PAD REF EN OUTP OUTN VDD 0 houpad

.control
* each state from its own operating point, current averaged late in the run
tran 20n 20u 0 100n
meas tran idd_high avg i(vdd) from=10u to=20u
meas tran outp_high max v(outp)
meas tran outn_high max v(outn)
set idd_high = $&idd_high
set outp_high = $&outp_high
set outn_high = $&outn_high

alter vpad dc = 0
tran 20n 20u 0 100n
meas tran idd_low avg i(vdd) from=10u to=20u
meas tran outp_low max v(outp)
meas tran outn_low max v(outn)

let idd_high_na = -1e9 * $idd_high
let idd_low_na = -1e9 * idd_low
let idd_na = (idd_high_na + idd_low_na + abs(idd_high_na - idd_low_na)) / 2
let levels = vector(4)
let levels[0] = $outp_high
let levels[1] = $outn_high
let levels[2] = outp_low
let levels[3] = outn_low
let out_pct = 100 * vecmax(levels) / vsup
echo "idd_high_na = $&idd_high_na"
echo "idd_low_na = $&idd_low_na"
echo "idd_na = $&idd_na"
echo "out_pct = $&out_pct"
.endc
.end
