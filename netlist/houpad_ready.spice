* HOUPAD release gate
.subckt houpad_ready PADI XN DP DN CLAMP READY VDDG VDD VSS

* VDDG level detector
* LOWG comes from VDD, so it is defined while VDDG is still low. READY cannot rise
* before LOWG falls, which needs VDDG close to the full supply.
xpg LOWG VDDG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; strong against xng, so LOWG falls late
xng LOWG VDDG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; long, leaks little in power-down with xpg on

* Every PMOS from here on is L = 0.5. At ff, 0.38 V, 70 C an L = 0.35 LVT PMOS with its gate
* at its source still carries 55 nA, as much as a 0.42/1 NMOS fully on, and READY never set.

* release flag, RELEASE = not CLAMP
xprl RELEASE CLAMP VDDG VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum width
xnrl RELEASE CLAMP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, L = 1 for drive at ss_cold

* Preset the latch while clamped. With the pad low, XN is pulled up from the first moment
* VDDG rises, so the Schmitt trigger powers up in the pad's state and READY never sees
* a clean but wrong pattern. The assist is off once CLAMP has fallen.
xpa1 assist PADI VDDG VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; beats xnfn at ss_cold
xpa2 XN RELEASE assist VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; wider than xpa1, so the switch drops little

* CHECK = NOT(DN OR (XN AND DP))
xpc1 chk1 DN VDDG VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; small, READY must not load XN, DN or DP
xpc2 CHECK XN chk1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as xpc1
xpc3 CHECK DP chk1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as xpc1
xnc1 CHECK DN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; L = 0.5 um drives three times more than 0.15 um at ss_cold
xnc2 CHECK XN chk2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as xnc1
xnc3 chk2 DP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as xnc1

* VALID = NOT(CHECK OR (DN AND (XN OR DP)))
xpv1 val1 XN VDDG VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as xpc1
xpv2 val2 DP val1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as xpc1
xpv3 val2 DN VDDG VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as xpc1
xpv4 VALID CHECK val2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as xpc1
xnv1 VALID CHECK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; wider, CHECK is the common case
xnv2 VALID DN val3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as xnc1
xnv3 val3 XN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as xnc1
xnv4 val3 DP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as xnc1

* Hold READY once set, so the invalid patterns on each pad edge never reach CLAMP
xpl1 lat1 VALID VDDG VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum width
xpl2 NREADY READY lat1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum width
xnl1 NREADY VALID VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; sets NREADY against the keeper
xnl2 NREADY READY VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; keeper only
xpo1 rdy1 LOWG VDDG VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum width, in series with xpo2
xpo2 READY NREADY rdy1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum width, READY only drives the NAND
xno READY NREADY VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; holds READY low until set
.ends houpad_ready
