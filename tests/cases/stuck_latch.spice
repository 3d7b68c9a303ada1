* HOUPAD whose latch has lost a state, for the hysteresis bench
* The reference inverter is skewed hard towards VSS and the feedback PMOS into XN is made far
* stronger than the input inverter, so XP stays low, XN stays high and no pad level moves them.
.include ../../netlist/houpad_esd.spice
.include ../../netlist/houpad_header.spice
.include ../../netlist/houpad_driver.spice
.include ../../netlist/houpad_ready.spice
.include ../../netlist/houpad_iso.spice

.subckt stuck_schmitt PADI REF XN XP VDDG VDD VSS
xinput_p XN PADI VDDG VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinput_n XN PADI VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xref_p XP REF VDDG VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xref_n XP REF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.6 ps=14.6
xhold_xn_p XN XP VDDG VDD sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.6 ps=14.6
xhold_xn_n XN XP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhold_xp_p XP XN VDDG VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhold_xp_n XP XN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends stuck_schmitt

.subckt houpad_core PADI REF EN OUTP OUTN VDD VSS
xheader ENB VDDG VDD houpad_header
xschmitt PADI REF XN XP VDDG VDD VSS stuck_schmitt
xdriver XN DN DP VDDG VDD VSS houpad_driver
xready PADI XN DP DN CLAMP READY VDDG VDD VSS houpad_ready
xiso EN READY DP DN OUTP OUTN ENB CLAMP VDDG VDD VSS houpad_iso
.ends houpad_core

.subckt houpad PAD REF EN OUTP OUTN VDD VSS
xesd PAD PADI VDD VSS houpad_esd
xcore PADI REF EN OUTP OUTN VDD VSS houpad_core
.ends houpad
