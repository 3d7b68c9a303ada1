* HOUPAD top level: ESD network and core
.include houpad_esd.spice

.subckt houpad PAD REF EN OUTP OUTN VDD VSS
xesd PAD PADI VDD VSS houpad_esd
xcore PADI REF EN OUTP OUTN VDD VSS houpad_core
.ends houpad
