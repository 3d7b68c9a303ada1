* Stand-in for HOUPAD with known switching points at VDD = 0.4 V, for the hysteresis testbench
* The pad ramp reaches 0.26 V at 670 us going up and 0.17 V at 1.615 ms going down, so the
* testbench must find an upper point of 260 mV, a lower point of 170 mV, a width of 90 mV
* and a centre 15 mV above VDD/2. OUTN breaks 10 us before OUTP makes.
.subckt houpad PAD REF EN OUTP OUTN VDD VSS
vp OUTP VSS pwl(0 0 670u 0 670.01u 0.4 1.615m 0.4 1.61501m 0)
vn OUTN VSS pwl(0 0.4 660u 0.4 660.01u 0 1.625m 0 1.62501m 0.4)
rload PAD VSS 1g
.ends houpad
