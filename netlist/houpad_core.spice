* HOUPAD core: Schmitt trigger, drivers, READY, header and isolation
.include houpad_header.spice
.include houpad_schmitt.spice
.include houpad_driver.spice
.include houpad_ready.spice
.include houpad_iso.spice

.subckt houpad_core PADI REF EN OUTP OUTN VDD VSS
xheader ENB VDDG VDD houpad_header
xschmitt PADI REF XN XP VDDG VDD VSS houpad_schmitt
xdriver XN DN DP VDDG VDD VSS houpad_driver
xready PADI XN DP DN CLAMP READY VDDG VDD VSS houpad_ready
xiso EN READY DP DN OUTP OUTN ENB CLAMP VDDG VDD VSS houpad_iso
.ends houpad_core
