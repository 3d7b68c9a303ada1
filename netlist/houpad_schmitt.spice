* HOUPAD Schmitt trigger
.subckt houpad_schmitt PADI REF XN XP VDDG VDD VSS

* input inverter, PADI to XN
* The PMOS side is heavy on purpose. At ss_cold it centres the window on VDD/2 and is the only
* pull-up of XN on a falling pad. The centre then sits 24 mV above VDD/2 at tt and 31 mV at ff_hot.
xpi1 XN PADI VDDG VDD sky130_fd_pr__pfet_01v8_lvt w=0.9 l=1 ad=0.1305 as=0.261 pd=1.19 ps=2.38 ; six fingers, about 18 nA at ss_cold, L = 1 for offset sigma, drains shared in pairs
xpi2 XN PADI VDDG VDD sky130_fd_pr__pfet_01v8_lvt w=0.9 l=1 ad=0.1305 as=0.261 pd=1.19 ps=2.38 ; as xpi1
xpi3 XN PADI VDDG VDD sky130_fd_pr__pfet_01v8_lvt w=0.9 l=1 ad=0.1305 as=0.261 pd=1.19 ps=2.38 ; as xpi1
xpi4 XN PADI VDDG VDD sky130_fd_pr__pfet_01v8_lvt w=0.9 l=1 ad=0.1305 as=0.261 pd=1.19 ps=2.38 ; as xpi1
xpi5 XN PADI VDDG VDD sky130_fd_pr__pfet_01v8_lvt w=0.9 l=1 ad=0.1305 as=0.261 pd=1.19 ps=2.38 ; as xpi1
xpi6 XN PADI VDDG VDD sky130_fd_pr__pfet_01v8_lvt w=0.9 l=1 ad=0.1305 as=0.261 pd=1.19 ps=2.38 ; as xpi1
xni1 XN PADI VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.5 ad=0.5075 as=1.015 pd=3.79 ps=7.58 ; L = 0.5 keeps the loop gain at ff_hot, drain shared with xni2 to halve its load on XN
xni2 XN PADI VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.5 ad=0.5075 as=1.015 pd=3.79 ps=7.58 ; as xni1

* reference inverter, REF to XP
xpr XP REF VDDG VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; a tenth of xnfp at ff, 0.38 V, 70 C, so XP holds low down to REF = 37 mV
xnr XP REF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, xpfp is several hundred times stronger at every corner

* feedback into XN
xpfn XN XP VDDG VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; sets the upper point
* At full drive a 2/0.15 gives 1.5 nA at ss_cold and 280 nA at ff, 0.38 V, 70 C, where four
* 0.42/0.25 give 2.6 and 240 nA. It takes less from the slow XN rise and keeps the window
* above 70 mV at ff, 0.38 V, 70 C.
xnfn XN XP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; sets the lower point

* feedback into XP
* Both devices load XN, so they stay at minimum size. The reference inverter is weaker
* still, which keeps XP at the rails without a large feedback inverter.
xpfp XP XN VDDG VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; XP rises 1.4 us after the pad at ss_cold
xnfp XP XN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; XP falls 2.3 us after the pad at ss_cold, ahead of the outputs
.ends houpad_schmitt
