* HOUPAD release gate
.subckt houpad_ready XN DP DN READY VDDG VDD VSS

* Every input device is near minimum area, because READY must not slow XN, DN or DP down.
* Both valid states have XN = DP = not DN.

* CHECK = NOT(DN OR (XN AND DP)), low once either valid pattern is there
xpc1 chk1 DN VDDG VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
xpc2 CHECK XN chk1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
xpc3 CHECK DP chk1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
xnc1 CHECK DN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; L = 0.5 um, three times the drive of 0.15 um at ss_cold
xnc2 CHECK XN chk2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as xnc1
xnc3 chk2 DP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as xnc1

* VALID = NOT(CHECK OR (DN AND (XN OR DP))), which also rejects DN high beside XN or DP high
xpv1 val1 XN VDDG VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; long, VALID rises only on clean levels
xpv2 val2 DP val1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as xpv1
xpv3 val2 DN VDDG VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as xpv1
xpv4 VALID CHECK val2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as xpv1
xnv1 VALID CHECK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; strongest NMOS bin at ss_cold
xnv2 VALID DN val3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as xnc1
xnv3 val3 XN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as xnc1
xnv4 val3 DP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as xnc1

* Hold READY once set. The pattern is invalid for two gate delays on every pad edge, and
* the latch keeps that from reaching CLAMP. VDDG falling to zero clears it.
xpl1 lat1 VALID VDDG VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
xpl2 NREADY READY lat1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
xnl1 NREADY VALID VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; strongest NMOS bin at ss_cold
xnl2 NREADY READY VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; keeper only
xpo READY NREADY VDDG VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; charges the NAND input in about 0.2 us at ss_cold
xno READY NREADY VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; holds READY low until set
.ends houpad_ready
