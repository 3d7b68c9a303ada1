# Delay on the drawn core

The first drawn core missed the delay row, with 2.19 us at ss_cold against 2 us, where the schematic had given 1.32 us. The schematic carried 1 fF estimates on XN, XP, DN and DP, and Magic found 35, 23, 17 and 14 fF of wire. At ss_cold XN rises only as fast as xpi outruns xnfn while XP is still high, and a rising XN also lifts XP by a few tens of mV through the feedback gates and the XN-XP wiring, which turns xnfn harder on. Scratch runs of the schematic with added capacitors put the cost at 0.27 us per 10 fF on XN and about 0.1 us per 10 fF on DN or DP.

Each step below is a `signoff sim signoff/houpad.toml delay --corner ss_cold` run on the extracted core (20 mismatch samples).

| Core | XN wire (fF) | tpd nominal (us) | worst of 20 (us) |
|---|---|---|---|
| first layout, single-size Schmitt trigger | 34.8 | 2.19 | 2.60 |
| compact single-size Schmitt trigger | 29.6 | 2.15 | 2.99 |
| every Schmitt device doubled | 35.7 | 2.05 | 2.44 |
| shorter wiring, driver PMOS in the VSS-tied well | 30.4 | 1.83 | 2.29 |
| gate capacitor on XP, shorter Schmitt wiring | 26.0 | 1.44 | 1.58 |

Doubling the fingers keeps every switching point and lets XN slew faster against the same external load, and the offset sigma went from 6.6 mV (schematic, single size) to 5.2 mV (extracted, doubled). The driver PMOS got the same forward body bias as the NOR pull-ups. The XP capacitor (four 2/2 PMOS gates) holds XP down while XN rises, which made it the largest single gain, and it moves no switching point. The last row is the sign-off run, and the others were scratch layouts.
