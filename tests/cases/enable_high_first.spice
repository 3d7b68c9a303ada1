* Stand-in for HOUPAD that releases its outputs at known times, for the enable testbench
* EN crosses VDD/2 at 2.05 and 45.05 us. With the pad high OUTP rises 3.2 us after the
* first enable and 1.2 us after the second, with the pad low OUTN rises 2.0 and 1.0 us
* after them, so the worst is pad high at the first enable.
.subckt houpad PAD REF EN OUTP OUTN VDD VSS
vhigh high VSS pwl(0 0 5.25u 0 5.26u 1 20u 1 20.01u 0 46.25u 0 46.26u 1)
vlow low VSS pwl(0 0 4.05u 0 4.06u 1 20u 1 20.01u 0 46.05u 0 46.06u 1)
bp OUTP VSS v = v(PAD) > 0.2 ? 0.4 * v(high) : 0
bn OUTN VSS v = v(PAD) > 0.2 ? 0 : 0.4 * v(low)
rpad PAD VSS 1g
ren EN VSS 1g
.ends houpad
