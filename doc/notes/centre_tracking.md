# Hysteresis centre against REF away from mid-supply

The stretch row asks the hysteresis centre to follow REF within 20 mV from 0.15 to 0.25 V at tt. The tracking testbench ramps the pad slowly up and down once for each REF value and prints the worst distance of the centre, (UTP + LTP)/2, from REF.

| REF (V) | UTP (mV) | LTP (mV) | Centre error (mV) |
|---|---|---|---|
| 0.15 | 232.2 | 119.2 | 25.7 |
| 0.20 | 293.4 | 129.6 | 11.5 |
| 0.25 | 320.8 | 161.0 | 9.1 |

These are schematic figures from `signoff sim signoff/houpad.toml tracking --corner tt`. The row is still missed, by 5.7 mV at REF = 0.15 V.

Since the XP side became a copy of the XN side (see the note on the centre at fast, low supply and hot), REF sets the level of XP again, and the centre follows it. With the earlier netlist the same command gave 73.0, 25.3 and 21.0 mV, because XP swung from rail to rail whatever REF was and the centre hardly moved.

The tracking is best near REF = VDD/2, where the two halves rest at nearly the same operating point. Away from it the reference inverter works off its own switching point, and the window both widens and moves off REF, to 113 mV wide and 26 mV above REF at 0.15 V. We have not traced which device sets that error. Any fix must keep the width at ff, 0.38 V, 70 C (61.5 mV) above the 50 mV limit.
