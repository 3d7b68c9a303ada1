* HOUPAD release gate
.subckt houpad_ready PADI XN DP DN CLAMP READY VDDG VDD VSS

* Most NMOS sit in the driver's p-well on VDDG, for the same forward body bias (about ten
* times the current at ss_cold). In power-down VDDG is at 0 V, so the pull-downs on READY
* still hold it low. The NBAD pull-downs on XN, DN and DP stay in the substrate, because
* biased they slowed the delay testbench by about 20 ns at ss_cold. The CHECK pull-downs are
* biased all the same: on the drawn core CHECK carries about 9 fF of wire, and unbiased it
* took 3.5 us to fall at ss_cold, which put the enable time at 6.7 us.

* For the same reason the VALID and READY pull-ups sit in an n-well tied to VSS, like the
* NOR pull-ups of the isolation. Together the two changes took the enable time of the drawn
* core at ss_cold from 6.7 to 3.2 us in a scratch run.

* VDDG level detector
* LOWG comes from VDD, so it is defined while VDDG is still low. It holds READY low until
* VDDG passes about 60 % of the supply at ss_cold (70 % at tt, 77 % at ff_hot). Above that
* VALID alone keeps the latch from setting on a half-risen domain.
xpg LOWG VDDG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; wide against the biased xng, which keeps the trip near 60 %
xng LOWG VDDG VSS VDDG sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; long, leaks little in power-down with xpg on

* Every PMOS of the gates is L = 0.5 um. At ff, 0.38 V, 70 C an L = 0.35 LVT PMOS with its
* gate at its source still carries 55 nA, as much as a 0.42/1 NMOS fully on, and READY once
* never set.

* release flag, RELEASE = not CLAMP
xprl RELEASE CLAMP VDDG VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnrl RELEASE CLAMP VSS VDDG sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Preset the latch while clamped. With the pad low, XN is pulled up from the first moment
* VDDG rises, so the Schmitt trigger powers up in the pad's state. With the cross-coupled
* pull-ups it also acts on a pad up to about a PMOS threshold below VDDG, so a pad inside
* the window or just above the upper switching point is preset to the pad-low state and can
* be released in it before the input inverter overturns it. The assist is off once CLAMP has
* fallen.
xpa1 assist PADI VDDG VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; beats xnfn at ss_cold
xpa2 XN RELEASE assist VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; wider than xpa1, so the switch drops little

* CHECK = NOT(DN OR (XN AND DP))
xpc1 chk1 DN VDDG VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; small, READY must not load XN, DN or DP
xpc2 CHECK XN chk1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as xpc1
xpc3 CHECK DP chk1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as xpc1
xnc1 CHECK DN VSS VDDG sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; L = 0.5 um drives three times more than 0.15 um at ss_cold
xnc2 CHECK XN chk2 VDDG sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as xnc1
xnc3 chk2 DP VSS VDDG sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as xnc1

* NBAD = NOT(DN AND (XN OR DP)), restored by an inverter
* In one gate with CHECK this term needed a stack of three small PMOS, and one weak device
* held the release past 5 us in a mismatch sample at ss_cold.
xpb1 nb1 XN VDDG VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as xpc1
xpb2 NBAD DP nb1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as xpc1
xpb3 NBAD DN VDDG VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as xpc1
xnb1 NBAD DN nb2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as xnc1
xnb2 nb2 XN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as xnc1
xnb3 nb2 DP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as xnc1
xpb4 BAD NBAD VDDG VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnb4 BAD NBAD VSS VDDG sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* VALID = NOR(CHECK, BAD)
xpv1 val1 CHECK VDDG VSS sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; wider, off XN, DN and DP
xpv2 VALID BAD val1 VSS sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as xpv1
xnv1 VALID CHECK VSS VDDG sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnv2 VALID BAD VSS VDDG sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Hold READY once set, so the invalid patterns on each pad edge never reach CLAMP
xpl1 lat1 VALID VDDG VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum width
xpl2 NREADY READY lat1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum width
xnl1 NREADY VALID VSS VDDG sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; small, keeps the load on VALID low
xnl2 NREADY READY VSS VDDG sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; keeper only

* READY = NOR(LOWG, NREADY)
* xno1 drives READY low for as long as LOWG is high, which covers power-down and the start
* of every enable. Left floating there, READY kept whatever level gmin or leakage gave it.
xpo1 rdy1 LOWG VDDG VSS sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; wide, READY drives the NAND from 0 V
xpo2 READY NREADY rdy1 VSS sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as xpo1
xno1 READY LOWG VSS VDDG sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xno2 READY NREADY VSS VDDG sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends houpad_ready
