* Stand-in for HOUPAD whose OUTP chatters at the upper point, for the hysteresis testbench
* The switching points are those of the ideal stand-in, but OUTP drops for 30 us after its
* first rise and rises again, and OUTN follows it, so the sample is not correct.
.subckt houpad PAD REF EN OUTP OUTN VDD VSS
vp OUTP VSS pwl(0 0 670u 0 670.01u 0.4 700u 0.4 700.01u 0 730u 0 730.01u 0.4 1.615m 0.4 1.61501m 0)
vn OUTN VSS pwl(0 0.4 660u 0.4 660.01u 0 705u 0 705.01u 0.4 725u 0.4 725.01u 0 1.625m 0 1.62501m 0.4)
rload PAD VSS 1g
.ends houpad
