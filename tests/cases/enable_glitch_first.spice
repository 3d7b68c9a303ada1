* Stand-in for HOUPAD with one pulse at the first enable, for the enable testbench
* Both outputs follow the pad 1.0 us after each enable. With the pad low OUTP pulses for
* 50 ns at 2.6 us, before OUTN rises.
.subckt houpad PAD REF EN OUTP OUTN VDD VSS
vrelease release VSS pwl(0 0 3.05u 0 3.06u 1 20u 1 20.01u 0 46.05u 0 46.06u 1)
vpulse pulse VSS pwl(0 0 2.6u 0 2.61u 1 2.65u 1 2.66u 0)
bp OUTP VSS v = v(PAD) > 0.2 ? 0.4 * v(release) : 0.4 * v(pulse)
bn OUTN VSS v = v(PAD) > 0.2 ? 0 : 0.4 * v(release)
rpad PAD VSS 1g
ren EN VSS 1g
.ends houpad
