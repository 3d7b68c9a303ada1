* Stand-in for HOUPAD whose outputs are both high for 10 us, for the hysteresis testbench
* The switching points are those of the ideal stand-in, but OUTN falls 10 us after OUTP
* rises, so the sample is not correct.
.subckt houpad PAD REF EN OUTP OUTN VDD VSS
vp OUTP VSS pwl(0 0 670u 0 670.01u 0.4 1.615m 0.4 1.61501m 0)
vn OUTN VSS pwl(0 0.4 680u 0.4 680.01u 0 1.625m 0 1.62501m 0.4)
rload PAD VSS 1g
.ends houpad
