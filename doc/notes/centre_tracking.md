# Hysteresis centre against REF away from mid-supply

The stretch row asks the centre, (UTP + LTP)/2, to follow REF within 20 mV from 0.15 to 0.25 V at tt. It is missed by 5.7 mV at REF = 0.15 V.

| REF (V) | UTP (mV) | LTP (mV) | Error (mV) |
|---|---|---|---|
| 0.15 | 232.2 | 119.2 | 25.7 |
| 0.20 | 293.4 | 129.6 | 11.5 |
| 0.25 | 320.8 | 161.0 | 9.1 |

Run: `signoff sim signoff/houpad.toml tracking --corner tt` (schematic). The netlist with a weak reference inverter gave 73.0, 25.3 and 21.0 mV, because XP then ignored REF.

The copy cancels drift best near VDD/2, where both halves rest at the same operating point. At REF = 0.15 V the reference inverter works well off its own switching point, and the window widens to 113 mV and sits 26 mV above REF. We have not traced which device sets that error. Any fix must keep the narrowest width (61.5 mV at ff, 0.38 V, 70 C) above 50 mV.
