* HOUPAD Schmitt trigger
.subckt houpad_schmitt PADI REF XN XP VDDG VDD VSS

* The XP side is an exact copy of the XN side with REF in place of PADI. The input and
* reference inverters then drift together, and the window stays centred on REF.

* Every device is built from twice the fingers it needs for its switching point. With the
* drawn wiring on XN, a single set left the delay of some mismatch samples past 2 us at
* ss_cold. Doubled, the fingers and so the switching points are unchanged, XN slews faster
* against the same wire and driver load, and the offset spread falls by about root 2.

* input inverter, PADI to XN
* The NMOS mixes long and short fingers, one to two. Short fingers alone drift least but take the
* cold width past 250 mV, and long ones alone leave the centre 25 mV below REF at ss, 0.45 V, 0 C.
xpi1 XN PADI VDDG VDD sky130_fd_pr__pfet_01v8_lvt w=0.9 l=1 ad=0.1305 as=0.261 pd=1.19 ps=2.38 ; drains shared in pairs, the only pull-up of XN on a falling pad at ss_cold
xpi2 XN PADI VDDG VDD sky130_fd_pr__pfet_01v8_lvt w=0.9 l=1 ad=0.1305 as=0.261 pd=1.19 ps=2.38
xpi3 XN PADI VDDG VDD sky130_fd_pr__pfet_01v8_lvt w=0.9 l=1 ad=0.1305 as=0.261 pd=1.19 ps=2.38
xpi4 XN PADI VDDG VDD sky130_fd_pr__pfet_01v8_lvt w=0.9 l=1 ad=0.1305 as=0.261 pd=1.19 ps=2.38
xpi5 XN PADI VDDG VDD sky130_fd_pr__pfet_01v8_lvt w=0.9 l=1 ad=0.1305 as=0.261 pd=1.19 ps=2.38
xpi6 XN PADI VDDG VDD sky130_fd_pr__pfet_01v8_lvt w=0.9 l=1 ad=0.1305 as=0.261 pd=1.19 ps=2.38
xpi7 XN PADI VDDG VDD sky130_fd_pr__pfet_01v8_lvt w=0.9 l=1 ad=0.1305 as=0.261 pd=1.19 ps=2.38
xpi8 XN PADI VDDG VDD sky130_fd_pr__pfet_01v8_lvt w=0.9 l=1 ad=0.1305 as=0.261 pd=1.19 ps=2.38
xpi9 XN PADI VDDG VDD sky130_fd_pr__pfet_01v8_lvt w=0.9 l=1 ad=0.1305 as=0.261 pd=1.19 ps=2.38
xpi10 XN PADI VDDG VDD sky130_fd_pr__pfet_01v8_lvt w=0.9 l=1 ad=0.1305 as=0.261 pd=1.19 ps=2.38
xpi11 XN PADI VDDG VDD sky130_fd_pr__pfet_01v8_lvt w=0.9 l=1 ad=0.1305 as=0.261 pd=1.19 ps=2.38
xpi12 XN PADI VDDG VDD sky130_fd_pr__pfet_01v8_lvt w=0.9 l=1 ad=0.1305 as=0.261 pd=1.19 ps=2.38
xni1 XN PADI VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.75 l=0.5 ad=0.7975 as=0.7975 pd=6.08 ps=6.08 ; L = 0.5 keeps the loop gain at ff_hot
xni2 XN PADI VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.75 l=0.5 ad=0.7975 as=0.7975 pd=6.08 ps=6.08
xni3 XN PADI VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58 ; drains shared in pairs
xni4 XN PADI VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
xni5 XN PADI VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
xni6 XN PADI VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58

* reference inverter, REF to XP, a copy of the input inverter
xpr1 XP REF VDDG VDD sky130_fd_pr__pfet_01v8_lvt w=0.9 l=1 ad=0.1305 as=0.261 pd=1.19 ps=2.38
xpr2 XP REF VDDG VDD sky130_fd_pr__pfet_01v8_lvt w=0.9 l=1 ad=0.1305 as=0.261 pd=1.19 ps=2.38
xpr3 XP REF VDDG VDD sky130_fd_pr__pfet_01v8_lvt w=0.9 l=1 ad=0.1305 as=0.261 pd=1.19 ps=2.38
xpr4 XP REF VDDG VDD sky130_fd_pr__pfet_01v8_lvt w=0.9 l=1 ad=0.1305 as=0.261 pd=1.19 ps=2.38
xpr5 XP REF VDDG VDD sky130_fd_pr__pfet_01v8_lvt w=0.9 l=1 ad=0.1305 as=0.261 pd=1.19 ps=2.38
xpr6 XP REF VDDG VDD sky130_fd_pr__pfet_01v8_lvt w=0.9 l=1 ad=0.1305 as=0.261 pd=1.19 ps=2.38
xpr7 XP REF VDDG VDD sky130_fd_pr__pfet_01v8_lvt w=0.9 l=1 ad=0.1305 as=0.261 pd=1.19 ps=2.38
xpr8 XP REF VDDG VDD sky130_fd_pr__pfet_01v8_lvt w=0.9 l=1 ad=0.1305 as=0.261 pd=1.19 ps=2.38
xpr9 XP REF VDDG VDD sky130_fd_pr__pfet_01v8_lvt w=0.9 l=1 ad=0.1305 as=0.261 pd=1.19 ps=2.38
xpr10 XP REF VDDG VDD sky130_fd_pr__pfet_01v8_lvt w=0.9 l=1 ad=0.1305 as=0.261 pd=1.19 ps=2.38
xpr11 XP REF VDDG VDD sky130_fd_pr__pfet_01v8_lvt w=0.9 l=1 ad=0.1305 as=0.261 pd=1.19 ps=2.38
xpr12 XP REF VDDG VDD sky130_fd_pr__pfet_01v8_lvt w=0.9 l=1 ad=0.1305 as=0.261 pd=1.19 ps=2.38
xnr1 XP REF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.75 l=0.5 ad=0.7975 as=0.7975 pd=6.08 ps=6.08
xnr2 XP REF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.75 l=0.5 ad=0.7975 as=0.7975 pd=6.08 ps=6.08
xnr3 XP REF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
xnr4 XP REF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
xnr5 XP REF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
xnr6 XP REF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58

* feedback into XN
xpfn1 XN XP VDDG VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; sets the upper point
xpfn2 XN XP VDDG VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpfn3 XN XP VDDG VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpfn4 XN XP VDDG VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnfn1 XN XP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 ; sets the lower point, 2.1 leaves 6.4 and 10.6 mV of margin at the two ends of the width row on the drawn core
xnfn2 XN XP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
xnfn3 XN XP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
xnfn4 XN XP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78

* feedback into XP, a copy of the feedback into XN
xpfp1 XP XN VDDG VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpfp2 XP XN VDDG VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpfp3 XP XN VDDG VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpfp4 XP XN VDDG VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnfp1 XP XN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
xnfp2 XP XN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
xnfp3 XP XN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
xnfp4 XP XN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78

* XP gate capacitor
* A rising XN lifts XP by a few tens of mV through the feedback gates and the wiring between
* the two nets, which turns xnfn harder on just as XN should escape. Four PMOS gates on XP,
* near flat band while XP is high, hold it down. In a scratch run of the drawn core they took
* the slowest ss_cold edge from 1.84 to 1.50 us, and they move no switching point.
xcp1 VDD XP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcp2 VDD XP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcp3 VDD XP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcp4 VDD XP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends houpad_schmitt
