* HOUPAD model fit, Verilog-A model
.include header.spice
vdd VDD 0 0.4
venb ENB 0 8.41245e-05
nschmitt PADI REF XN XP VDDG VDD 0 schmitt
irest VDDG 0 1.69422e-08
vpad padsrc 0 pwl(0 0 2e-05 0 0.00102 0.4 0.00104 0.4 0.00204 0)
rpad padsrc PADI 10k
vrefsrc refsrc 0 0.2
rref refsrc REF 100k
.control
pre_osdi houpad_schmitt.osdi
save v(padi) v(xn) v(xp) v(vddg)
tran 100n 0.00204 0 1u
let utp = -1
let ltp = -1
meas tran utp find v(padi) when v(xn)=0.2 fall=1
meas tran ltp find v(padi) when v(xn)=0.2 rise=1
echo "utp = $&utp"
echo "ltp = $&ltp"
.endc
.end
