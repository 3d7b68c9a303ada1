* Stand-in for HOUPAD whose outputs stay clamped, for the enable testbench
.subckt houpad PAD REF EN OUTP OUTN VDD VSS
rp OUTP VSS 1meg
rn OUTN VSS 1meg
rpad PAD VSS 1g
ren EN VSS 1g
.ends houpad
