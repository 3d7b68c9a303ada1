# Switching-point drift of the comparator inverter

Before sizing the Schmitt trigger we measured how far the switching point of each candidate comparator inverter moves between corners, because the feedback into XP has to overpower whatever the reference inverter is off from VDD/2. `make char-schmitt` ties gate to drain for 720 single-device LVT inverters (PMOS gate area at least 0.85 um2, for the mismatch yield) and solves one operating point at tt, ss_cold and ff_hot. Drift is the larger distance of the ss_cold and ff_hot offsets from the tt one.

| NMOS W/L (um) | PMOS W/L (um) | tt (mV) | ss_cold (mV) | ff_hot (mV) | Drift (mV) |
|---|---|---|---|---|---|
| 0.42/0.15 | 0.9/4 | 42.1 | 30.5 | 49.0 | 11.6 |
| 1.5/0.15 | 0.9/4 | 12.2 | -7.4 | 15.9 | 19.6 |
| 3.5/0.5 | 0.9/1 | 21.4 | -16.8 | 53.1 | 38.1 |

Short NMOS drift least, but on their own they lose loop gain at ff_hot (see the note on the short comparator NMOS). The comparator now mixes one 2.75/0.5 and two 2/0.15 NMOS fingers against six 0.9/1 PMOS, and with the copied XP side the window centres fall from -30.6 to 54.6 mV to -20.0 to 18.4 mV over the 27 hysteresis points (schematic, `signoff sim signoff/houpad.toml hysteresis --corner tt,ss_cold,ff_hot --samples 0 --at vdd=0.38,0.40,0.45 --at temp=0,27,70`).
