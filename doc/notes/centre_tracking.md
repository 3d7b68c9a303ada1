# Hysteresis centre against REF away from mid-supply

The stretch row asks the hysteresis centre to follow REF within 20 mV from 0.15 to 0.25 V at tt. The tracking testbench ramps the pad slowly up and down once for each REF value and prints the worst distance of the centre, (UTP + LTP)/2, from REF.

| REF (V) | UTP (mV) | LTP (mV) | Centre error (mV) |
|---|---|---|---|
| 0.15 | 265.1 | 114.4 | 39.7 |
| 0.20 | 270.2 | 118.0 | 5.9 |
| 0.25 | 272.8 | 125.3 | 51.0 |

These are schematic figures from `signoff sim signoff/houpad.toml tracking --corner tt`.

The centre hardly moves with REF, so the stretch row is missed by a wide margin. The cause is the feedback inverter into XP. It is sized far stronger than the reference inverter, so XP swings from rail to rail and the latch keeps both states at the skewed corners, but then REF no longer sets the XP level that the XN-side feedback sees. The pad switching points are fixed by the input inverter against a feedback device that is fully on or fully off, whatever REF is. Tracking needs XP to stay an analog copy of REF in each latch state, which means a weak XP-side feedback, and that is exactly what loses a latch state at ss_cold and ff_hot. We keep the binding rows and leave the stretch row open.
