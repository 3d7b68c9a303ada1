# Crossings and the REF hold at skewed process

The sign-off corners pair slow with cold and fast with hot. char/crossings.toml includes the sign-off configuration and adds the other crossings and the PDK's skewed process files, and `make char-crossings` runs all of the figures below (about 15 minutes on two cores). Each crossing is one run of `signoff sim char/crossings.toml function enable delay powerdown inband hysteresis --corner POINT --samples 0 --at vdd=VDD --at temp=TEMP -j 2`. The figures come from the extracted core (Magic, capacitance only) with the ESD as a schematic, as in the sign-off.

| Point | R, C | Function errors | settle_us | Glitches | tpd_us | idd_na | Inband errors | width_mv |
|---|---|---|---|---|---|---|---|---|
| limit | | 0 | 5 | 0 | 2 | 5 | 0 | 50 to 250 |
| ss, 0.38 V, 0 C | low | 0 | 3.17 | 0 | 1.44 | 0.044 | 0 | 185.8 |
| ff, 0.45 V, 70 C | high | 0 | 0.125 | 0 | 0.057 | 3.78 | 0 | 136.6 |
| ss, 0.45 V, 0 C | high | 0 | 0.724 | 0 | 0.539 | 0.052 | 0 | 236.7 |
| ff, 0.38 V, 0 C | low | 0 | 0.483 | 0 | 0.174 | 0.083 | 0 | 124.6 |
| ss, 0.38 V, 70 C | high | 0 | 0.598 | 0 | 0.231 | 0.148 | 0 | 120.8 |
| sf, 0.38 V, 70 C | typical | 0 | 0.542 | 0 | 0.277 | 0.156 | 6 | 6.0 |
| fs, 0.38 V, 70 C | typical | 6 | 19.9 | 0 | none | 13.1 | 6 | 0 |
| sf, 0.45 V, 0 C | typical | 0 | 1.10 | 0 | 0.780 | 0.052 | 4 | 16.3 |
| fs, 0.45 V, 0 C | typical | 0 | 0.335 | 1 | 0.144 | 0.285 | 4 | 0.4 |

Every crossing of ss and ff meets every limit. The passive crossings repeat ss_cold and ff_hot almost exactly. The ESD resistor and the XP gate capacitor are the only kit devices whose models follow the res and cap corners, and the extracted wiring capacitance is one fixed value, so these two rows say little about real wiring spread.

The sf file moves the LVT PMOS threshold by 149 mV and the NMOS by 27 mV the other way, and fs does the reverse. Every switching point and every XP hold edge is set where a PMOS of one inverter overcomes an NMOS of the other, so the copied XP side cancels what moves both sides alike but not this ratio. The REF band below is where the hysteresis testbench, re-run with REF in 5 mV steps, keeps both states.

| Point | REF band (V) | VDD/2 (V) | ref_hold, 20 samples |
|---|---|---|---|
| ss, 0.38 V, 70 C | 0.105 to 0.275 | 0.190 | 20 |
| ff, 0.38 V, 70 C | 0.170 to 0.315 | 0.190 | 20 |
| sf, 0.38 V, 70 C | 0.130 to 0.160 | 0.190 | 0 |
| fs, 0.38 V, 70 C | none | 0.190 | 0 |
| sf, 0.45 V, 0 C | 0.185 to 0.215 | 0.225 | 6 |
| fs, 0.45 V, 0 C | 0.345 to 0.360 | 0.225 | 0 |

On the schematic the same bands were 0.135 to 0.160 V at sf, 0.38 V and 0.345 to 0.365 V at fs, 0.45 V, and the sf width at 0.38 V was 4.7 mV, so the layout moves none of these cases by more than one step. At fs, 0.45 V, 0 C the enable testbench now counts one glitch, which the schematic did not show. The waveform has not been traced. The window is only 0.4 mV wide there, so a latch that barely holds is the likely cause.

sf and fs push the band in opposite directions, so resizing trades one for the other. A replica inverter at REF biasing the Schmitt trigger's wells mended sf but not fs in scratch runs, and would change the architecture. sf and fs are outside the specification's corners, and the case stays listed in signoff/pending.
