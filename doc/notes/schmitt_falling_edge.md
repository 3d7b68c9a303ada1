# Slow XN rise on a falling pad at ss_cold

With the first-cut Schmitt trigger (one 0.9/1 input PMOS against three 3.5/0.5 NMOS) the pad-falling delay at ss_cold was 8.5 us, and the in-band testbench gave 6 errors there. After the pad fell, XN crept to 0.14 V in 3 us and sank back when the pad returned to VDD/2, so the outputs never took the new state.

On a falling pad only the input PMOS charges XN, about 3 nA into 40 fF at ss_cold. The lower-point feedback NMOS, fully on while XP is high, takes part of that current, and neither DN nor XP moves until XN is near 0.3 V. A faster XP alone did not help, because XP cannot fall before XN is high.

The input inverter is now PMOS-heavy (six 0.9/1 fingers, drains shared in pairs), the lower-point feedback NMOS became a short 2/0.15 that is weak at ss_cold, and the XP-side devices were cut to take load off XN.

| Figure at ss_cold | First cut | Fixed |
|---|---|---|
| XN after a falling pad (us) | 3.19 | 0.59 |
| tpd_us | 8.53 | 3.97 |
| in-band errors | 6 | 0 |

Runs: `signoff sim signoff/houpad.toml delay --corner ss_cold` and `signoff sim signoff/houpad.toml inband --corner ss_cold`, with XN timed in a scratch copy of the delay deck (schematic). The rest of the delay was on the driver side (see the note on the delay at ss_cold).
