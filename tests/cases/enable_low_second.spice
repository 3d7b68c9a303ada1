* Stand-in for HOUPAD that releases its outputs at known times, for the enable testbench
* EN crosses VDD/2 at 2.05 and 45.05 us. With the pad high OUTP rises 1.0 us after the
* first enable and 1.5 us after the second, with the pad low OUTN rises 2.0 and 3.6 us
* after them, so the worst is pad low at the second enable.
.subckt houpad PAD REF EN OUTP OUTN VDD VSS
vhigh high VSS pwl(0 0 3.05u 0 3.06u 1 20u 1 20.01u 0 46.55u 0 46.56u 1)
vlow low VSS pwl(0 0 4.05u 0 4.06u 1 20u 1 20.01u 0 48.65u 0 48.66u 1)
bp OUTP VSS v = v(PAD) > 0.2 ? 0.4 * v(high) : 0
bn OUTN VSS v = v(PAD) > 0.2 ? 0 : 0.4 * v(low)
rpad PAD VSS 1g
ren EN VSS 1g
.ends houpad
