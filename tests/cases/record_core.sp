* HOUPAD model fit, transistor core
.include header.spice
.include cells.spice
vdd VDD 0 0.4
vpad padsrc 0 pwl(0 0 2e-05 0 0.00102 0.4 0.00104 0.4 0.00204 0)
rpad padsrc PADI 10k
vrefsrc refsrc 0 0.2
rref refsrc REF 100k
ven ensrc 0 0.4
ren ensrc EN 10k
cop OUTP 0 10f
con OUTN 0 10f
xcore PADI REF EN OUTP OUTN VDD 0 houpad_core
.option chgtol=1e-17
.control
save v(padi) v(xcore.xn) v(xcore.vddg) v(xcore.enb)
tran 100n 0.00204 0 1u
.endc
.end
