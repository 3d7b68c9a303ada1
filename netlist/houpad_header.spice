* HOUPAD power-down header
.subckt houpad_header ENB VDDG VDD

* four fingers, about 11.6 nA on at ss_cold and 3.6 nA off at ff_hot
xm1 VDDG ENB VDD ENB sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 5 um at L = 2 um is the best Ion/Ioff bin (3.2)
xm2 VDDG ENB VDD ENB sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; as xm1
xm3 VDDG ENB VDD ENB sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; as xm1
xm4 VDDG ENB VDD ENB sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; as xm1
.ends houpad_header
