# XP does not latch high at the slow, cold points

## Symptom

In a quasi-static ramp of PADI (200 us each way) on the Schmitt trigger and driver alone, XN switches at every one of the 27 hysteresis points, but with PADI at VDD the node XP only reaches 63 mV at ss, 0.38 V, 0 C. It also stays low at ss, 0.38 V, 27 C (176 mV), ss, 0.40 V, 0 C (109 mV) and ss, 0.40 V, 27 C (289 mV). The latch then holds XN low with the input inverter alone, which is the R1 failure of the design review.

## Cause

At ss_cold the comparator switching point sits about 30 mV below VDD/2, so the reference NMOS at REF = VDD/2 pulls XP down harder than the 0.9/8 feedback PMOS can pull it up. A stronger feedback PMOS into XP (two 0.9/1 in series) held XP high but then left it stuck high when the pad returned low, because the same comparator drift makes the input PMOS too weak against the feedback NMOS into XN.

## Status

Fixed, first with an inverter into XP far stronger than the reference inverter, and now with an XP side that copies the XN side (see the note on the centre at fast, low supply and hot). The reference inverter then has the same drift as the input inverter, so at REF = VDD/2 it sits at its own switching point at every corner, and the feedback into XP takes XP close to the rail. A scratch deck on the whole macro holds the pad low for 20 us and then high for 40 us and reads XN and XP at the end of each phase (schematic).

| Point | XP, pad low (mV) | XP, pad high (mV) |
|---|---|---|
| ss, 0.38 V, 0 C | 2.1 | 376.8 |
| ss, 0.38 V, 27 C | 4.3 | 376.4 |
| ss, 0.40 V, 0 C | 1.6 | 397.2 |
| ss, 0.40 V, 27 C | 3.4 | 396.7 |
| ff, 0.45 V, 70 C | 23.4 | 443.1 |
| ff, 0.38 V, 70 C | 85.0 | 374.9 |

XN is within 8 mV of the opposite rail at every point. The hysteresis bench also toggles cleanly at all 27 points and in all 100 mismatch samples at ss_cold (`signoff sim signoff/houpad.toml hysteresis`).
