* Stand-in for HOUPAD that names a cell no file defines, for the hysteresis testbench
.subckt houpad PAD REF EN OUTP OUTN VDD VSS
xmissing PAD OUTP OUTN VDD VSS no_such_schmitt
.ends houpad
