* Stand-in for HOUPAD with outputs that switch at known delays, for the delay testbench
* The pad crosses mid-supply at 20.05 us rising and 40.05 us falling. Each output crosses
* VDD/2 at the delay set below after that, so the testbench must print the largest of the
* four. VDDG dips by 10 mV at 41 us.
.subckt houpad PAD REF EN OUTP OUTN VDD VSS rise_p=0.8u rise_n=0.5u fall_p=0.3u fall_n=1.1u
vp OUTP VSS pwl(0 0 {20.05u + rise_p - 5n} 0 {20.05u + rise_p + 5n} {vsup}
+ {40.05u + fall_p - 5n} {vsup} {40.05u + fall_p + 5n} 0)
vn OUTN VSS pwl(0 {vsup} {20.05u + rise_n - 5n} {vsup} {20.05u + rise_n + 5n} 0
+ {40.05u + fall_n - 5n} 0 {40.05u + fall_n + 5n} {vsup})
rload PAD VSS 1g
xcore VDD VSS houpad_standin_core
.ends houpad

.subckt houpad_standin_core VDD VSS
vg VDDG VSS pwl(0 {vsup} 41u {vsup} 41.1u {vsup - 0.01} 42u {vsup - 0.01} 42.1u {vsup})
.ends houpad_standin_core
