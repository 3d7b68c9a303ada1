* HOUPAD power-down header
.subckt houpad_header ENB VDDG VDD

* The header sits in its own n-well, tied to ENB rather than VDD. Enabled, ENB is at 0 V and
* the forward body bias lifts the on current at ss_cold from 2.9 nA to 40 nA a finger. In
* power-down the well is back at VDD, so the leakage is that of a plain header.
xm1 VDDG ENB VDD ENB sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 5 um at L = 2 um is the best Ion/Ioff bin
xm2 VDDG ENB VDD ENB sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3 VDDG ENB VDD ENB sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm4 VDDG ENB VDD ENB sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends houpad_header
