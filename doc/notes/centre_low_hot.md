# Hysteresis centre at fast, low supply and hot

With a weak reference inverter against a strong feedback into XP, XP swung rail to rail whatever REF was, and the input inverter alone set both switching points. Its own drift moved the window, to 54.6 mV above VDD/2 at ff, 0.38 V, 70 C. Mid-supply then lay 17 mV below the lower point, and inband_low_hot counted 4 errors.

We made the XP side an exact copy of the XN side, the pseudo-differential Schmitt trigger of Bastan et al., "0.4-V Ultra-low-voltage Pseudo-differential CMOS Schmitt Trigger Based on Digital Inverter" (sections 2 and 3). The feedback had to be doubled (two 0.42/1.5 PMOS, two 2.1/0.15 NMOS a side) for the loop to regenerate with both nodes near mid-supply, and the comparator NMOS mixes one 2.75/0.5 and two 2/0.15 fingers, because long fingers alone left the centre at -25.2 mV (ss, 0.45 V, 0 C) and short ones alone took the width to 254.7 mV.

| Netlist | Centre (mV) | Width (mV) |
|---|---|---|
| weak reference inverter | -30.6 to 54.6 | 74.7 to 192.6 |
| copied XP side | -20.0 to 18.4 | 61.5 to 239.1 |

The cost is delay (1.13 to 1.47 us at ss_cold) and power (2.4 to 6.7 nW at tt), because the reference inverter fights the feedback into XP.

Run: `signoff sim signoff/houpad.toml hysteresis --corner tt,ss_cold,ff_hot --samples 0 --at vdd=0.38,0.40,0.45 --at temp=0,27,70` (schematic).
