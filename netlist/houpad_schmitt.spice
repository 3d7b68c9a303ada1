* HOUPAD Schmitt trigger
.subckt houpad_schmitt PADI REF XN XP VDDG VDD VSS

* input inverter, PADI to XN
xpi XN PADI VDDG VDD sky130_fd_pr__pfet_01v8_lvt w=0.9 l=1 ad=0.261 as=0.261 pd=2.38 ps=2.38 ; 0.9 um2 for offset sigma, about 2 nA at mid-supply (tt)
xni1 XN PADI VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.5 ad=1.015 as=1.015 pd=7.58 ps=7.58 ; three fingers balance xpi near VDD/2, L = 0.5 keeps the loop gain at ff_hot
xni2 XN PADI VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.5 ad=1.015 as=1.015 pd=7.58 ps=7.58 ; as xni1
xni3 XN PADI VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.5 ad=1.015 as=1.015 pd=7.58 ps=7.58 ; as xni1

* reference inverter, REF to XP
xpr XP REF VDDG VDD sky130_fd_pr__pfet_01v8_lvt w=0.9 l=1 ad=0.261 as=0.261 pd=2.38 ps=2.38 ; copy of xpi for layout symmetry
xnr1 XP REF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.5 ad=1.015 as=1.015 pd=7.58 ps=7.58 ; copy of xni1
xnr2 XP REF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.5 ad=1.015 as=1.015 pd=7.58 ps=7.58 ; as xnr1
xnr3 XP REF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.5 ad=1.015 as=1.015 pd=7.58 ps=7.58 ; as xnr1

* feedback into XN
xpfn XN XP VDDG VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; sets the upper point, about 70 mV above REF at tt
xnfn XN XP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; sets the lower point, short L halves the width spread over temperature

* feedback into XP
* Both devices are far stronger than the reference inverter, so XP swings rail to rail and
* the latch holds at the skewed corners. The pad points then no longer follow REF.
xpfp1 XP XN VDDG VDD sky130_fd_pr__pfet_01v8_lvt w=0.9 l=0.5 ad=0.261 as=0.261 pd=2.38 ps=2.38 ; two L = 0.5 fingers beat xnr1 to xnr3 at VDD/2 at ss_cold, L = 0.35 leaks enough at ff_hot to lift XP
xpfp2 XP XN VDDG VDD sky130_fd_pr__pfet_01v8_lvt w=0.9 l=0.5 ad=0.261 as=0.261 pd=2.38 ps=2.38 ; as xpfp1
xnfp XP XN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.5 ad=1.015 as=1.015 pd=7.58 ps=7.58 ; holds XP near VSS against xpr at ff_hot, a weaker one lets XP rise and collapses the width
.ends houpad_schmitt
