# READY held low in power-down

READY's only pull-down used to be gated by NREADY, which is at 0 V while disabled, so nothing drove READY in power-down. The enable testbench started where gmin held READY near 0.27 V. From 0 V, where leakage leaves it in silicon, the outputs settled 8.18 us after EN at ss_cold, and mismatch samples whose operating point left READY low took up to 8.81 us.

xno1, gated by LOWG, now holds READY at 0 V in power-down and during the VDDG ramp. For a fast release from there, READY's pull-up is 2/0.5 um and every NMOS of the release logic whose gate is not XN, DN or DP sits in the driver's biased p-well, which lets the NAND's NMOS shrink from 3.5/0.5 to 1/0.5 um.

The testbench now enables again after 25 us of power-down and reports the worse enable. Note that a floating READY keeps its charge through that power-down in simulation, so the second enable alone would not have caught this.

| settle_us at ss_cold | Before | Now |
|---|---|---|
| nominal | 2.93 | 2.81 |
| READY from 0 V | 8.18 | 2.81 |
| READY from VDD | | 2.44 |
| 20 samples, default seed | 2.65 to 8.81 | 2.58 to 3.30 |
| 20 samples, seed 2 | | 2.61 to 3.10 |

Schematic, `signoff sim signoff/houpad.toml enable --corner ss_cold --samples 20 [--seed 2]`, before on the previous netlists and testbench, now with the driver and NOR gates of the note on delay under mismatch. The READY rows add `.ic v(xdut.xcore.ready)=0` (or 0.38) after the xdut line of that run's ss_cold deck.
