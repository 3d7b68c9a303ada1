# Switching-point drift of the comparator inverter

The reference inverter of the Schmitt trigger sits at REF = VDD/2, so any distance between its own switching point and VDD/2 has to be overpowered by the feedback inverter into XP. We therefore measured that distance for every candidate bin and length of the comparator pair before sizing anything else.

## Method

Each candidate is one LVT inverter with its gate tied to its drain, so a single operating point gives the switching point directly. The deck places 720 such inverters side by side and runs one operating point at each corner. The offset is the switching point minus VDD/2, and the drift is the larger distance of the ss_cold and ff_hot offsets from the tt offset.

| Corner | Process | VDD (V) | Temperature (C) |
|---|---|---|---|
| tt | tt | 0.40 | 27 |
| ss_cold | ss | 0.38 | 0 |
| ff_hot | ff | 0.45 | 70 |

The candidates are NMOS widths 0.42, 0.7, 1.5, 3.5 and 6 um at lengths 0.15, 0.18, 0.25, 0.5, 1 and 2 um, and PMOS widths 0.5, 0.9, 2.5, 4 and 6 um at lengths 0.35, 0.5, 1, 1.5, 2 and 4 um. Only PMOS with a gate area of at least 0.85 um2 are kept, because a smaller comparator PMOS fails the mismatch yield at ss_cold. Every candidate is a single device, so a comparator built from several fingers is not in the table.

## Results

The run is `make char-schmitt` (schematic, plain ngspice, PDK sky130A). It takes about two minutes on one thread and prints all 720 rows sorted by drift. The first rows and the pairs discussed below are:

| NMOS W/L (um) | PMOS W/L (um) | PMOS area (um2) | tt (mV) | ss_cold (mV) | ff_hot (mV) | drift (mV) |
|---|---|---|---|---|---|---|
| 0.42/0.15 | 0.9/4 | 3.6 | 42.1 | 30.5 | 49.0 | 11.6 |
| 0.42/0.15 | 2.5/4 | 10 | 53.1 | 41.2 | 64.1 | 11.9 |
| 0.42/0.15 | 4/4 | 16 | 57.8 | 45.2 | 71.2 | 13.4 |
| 0.42/0.15 | 0.9/2 | 1.8 | 56.5 | 42.4 | 68.5 | 14.2 |
| 0.42/0.15 | 2.5/1 | 2.5 | 90.3 | 79.8 | 105.5 | 15.2 |
| 1.5/0.15 | 0.9/4 | 3.6 | 12.2 | -7.4 | 15.9 | 19.6 |
| 3.5/0.15 | 2.5/4 | 10 | 2.8 | -17.6 | 10.1 | 20.3 |
| 3.5/0.5 | 0.9/1 | 0.9 | 21.4 | -16.8 | 53.1 | 38.1 |

The smallest drift comes from a minimum-width NMOS at L = 0.15 um. Its tt offset of about +40 mV can only be removed by adding NMOS fingers, and the reference inverter sees the whole offset, not the drift. Ranked by the largest offset at any corner, the best pairs are 1.5/0.15 with 0.9/4 (15.9 mV) and 3.5/0.15 with 2.5/4 (17.6 mV).

## Choice

The reference inverter of the present Schmitt trigger is a copy of the input inverter, so the drift in this table no longer sets the centre directly (see the note on the centre at fast, low supply and hot). It still matters, because the copy only cancels the drift where both inverters rest at the same operating point, and the window centre follows what is left.

None of the L = 0.15 um pairs could be used alone. A comparator NMOS made only of short fingers loses loop gain at ff_hot (see the note on the short comparator NMOS), and the window then varies too much with temperature. The first cut used three 3.5/0.5 fingers against one 0.9/1 PMOS, and the next netlist two 3.5/0.5 fingers against six 0.9/1 PMOS. Its single-finger row drifts 38.1 mV.

The comparator NMOS is now one 2.75/0.5 finger and two 2/0.15 fingers, against six 0.9/1 PMOS. The short fingers bring the drift of the pair towards the L = 0.15 um rows, and the long finger keeps the loop gain. These are the window centres at the nine points of each corner, before and after the change, from `signoff sim signoff/houpad.toml hysteresis --corner CORNER --samples 0 --at vdd=0.38,0.40,0.45 --at temp=0,27,70` (schematic).

| Corner | Two 3.5/0.5, weak reference inverter (mV) | Mixed NMOS, copied XP side (mV) |
|---|---|---|
| ss_cold | -30.6 to 4.5 | -20.0 to -3.6 |
| tt | 7.0 to 38.0 | 0.4 to 16.0 |
| ff_hot | 28.9 to 54.6 | -0.2 to 18.4 |
