* Stand-in for HOUPAD cut off in the middle of its output source, for the delay testbench
.subckt houpad PAD REF EN OUTP OUTN VDD VSS
vp OUTP VSS pwl(0 0 20.8u 0 20.81u
