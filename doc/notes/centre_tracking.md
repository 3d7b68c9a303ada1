# Hysteresis centre against REF away from mid-supply

The stretch row asks the hysteresis centre to follow REF within 20 mV from 0.15 to 0.25 V at tt. The tracking testbench ramps the pad slowly up and down once for each REF value and prints the worst distance of the centre, (UTP + LTP)/2, from REF.

| REF (V) | UTP (mV) | LTP (mV) | Centre error (mV) |
|---|---|---|---|
| 0.15 | 286.3 | 159.6 | 73.0 |
| 0.20 | 289.0 | 161.5 | 25.3 |
| 0.25 | 290.9 | 167.0 | 21.0 |

These are schematic figures from `signoff sim signoff/houpad.toml tracking --corner tt`.

The centre hardly moves with REF, so the stretch row is missed by a wide margin. It also sits 25 mV above REF at mid-supply, because the input inverter is skewed towards its PMOS (see the note on the centre at fast, low supply and hot). The cause is the feedback inverter into XP. It is sized far stronger than the reference inverter, so XP swings from rail to rail and the latch keeps both states at the skewed corners, but then REF no longer sets the XP level that the XN-side feedback sees. The pad switching points are fixed by the input inverter against a feedback device that is fully on or fully off, whatever REF is. Tracking needs XP to stay an analog copy of REF in each latch state, which means a weak XP-side feedback, and that is exactly what loses a latch state at ss_cold and ff_hot. We keep the binding rows and leave the stretch row open.
