* Stand-in for HOUPAD with two pulses at the second enable, for the enable testbench
* Both outputs follow the pad 1.0 us after each enable. With the pad high OUTN pulses for
* 50 ns before OUTP rises. With the pad low OUTN drops out for 0.55 us after its rise and
* settles 2.0 us after the enable.
.subckt houpad PAD REF EN OUTP OUTN VDD VSS
vhigh high VSS pwl(0 0 3.05u 0 3.06u 1 20u 1 20.01u 0 46.05u 0 46.06u 1)
vpulse pulse VSS pwl(0 0 45.6u 0 45.61u 1 45.65u 1 45.66u 0)
vlow low VSS pwl(0 0 3.05u 0 3.06u 1 20u 1 20.01u 0 46.05u 0 46.06u 1 46.5u 1 46.51u 0 47.05u 0 47.06u 1)
bp OUTP VSS v = v(PAD) > 0.2 ? 0.4 * v(high) : 0
bn OUTN VSS v = v(PAD) > 0.2 ? 0.4 * v(pulse) : 0.4 * v(low)
rpad PAD VSS 1g
ren EN VSS 1g
.ends houpad
