* Stand-in for HOUPAD cut off before its end, for the enable testbench
.subckt houpad PAD REF EN OUTP OUTN VDD VSS
vhigh high VSS pwl(0 0 3.05u 0 3.06u 1 20u 1 20.01u 0 46.05u
