# Crossings and the REF hold at skewed process

The sign-off corners pair slow with cold and fast with hot. char/crossings.toml includes the sign-off configuration and adds the other crossings and the PDK's skewed process files, and `make char-crossings` runs all of the figures below (15 minutes on two cores, schematic). Each crossing is one run of `signoff sim char/crossings.toml function enable delay powerdown inband hysteresis --corner POINT --samples 0 --at vdd=VDD --at temp=TEMP -j 2`.

| Point | R, C | Function errors | settle_us | Glitches | tpd_us | idd_na | Inband errors | width_mv |
|---|---|---|---|---|---|---|---|---|
| limit | | 0 | 5 | 0 | 2 | 5 | 0 | 50 to 250 |
| ss, 0.38 V, 0 C | low | 0 | 2.81 | 0 | 1.32 | 0.031 | 0 | 179.0 |
| ff, 0.45 V, 70 C | high | 0 | 0.095 | 0 | 0.048 | 3.76 | 0 | 145.3 |
| ss, 0.45 V, 0 C | high | 0 | 0.663 | 0 | 0.471 | 0.037 | 0 | 232.1 |
| ff, 0.38 V, 0 C | low | 0 | 0.346 | 0 | 0.136 | 0.071 | 0 | 124.5 |
| ss, 0.38 V, 70 C | high | 0 | 0.419 | 0 | 0.180 | 0.132 | 0 | 120.9 |
| sf, 0.38 V, 70 C | typical | 0 | 0.415 | 0 | 0.214 | 0.140 | 6 | 4.7 |
| fs, 0.38 V, 70 C | typical | 14 | never | 0 | 0.188 | 13.0 | 7 | 0.1 |
| sf, 0.45 V, 0 C | typical | 0 | 0.856 | 0 | 0.602 | 0.038 | 4 | 14.0 |
| fs, 0.45 V, 0 C | typical | 0 | 0.253 | 0 | 0.110 | 0.272 | 4 | 0.8 |

Every crossing of ss and ff meets every limit. The passive crossings repeat ss_cold and ff_hot almost exactly, because the ESD resistor is the only PDK passive in the schematic, so they must be run again on the extracted core.

The sf file moves the LVT PMOS threshold by 149 mV and the NMOS by 27 mV the other way, and fs does the reverse. Every switching point and every XP hold edge is set where a PMOS of one inverter overcomes an NMOS of the other, so the copied XP side cancels what moves both sides alike but not this ratio. The REF band below is where the hysteresis testbench, re-run with REF in 5 mV steps, keeps both states.

| Point | REF band (V) | VDD/2 (V) | ref_hold, 20 samples |
|---|---|---|---|
| ss, 0.38 V, 70 C | 0.105 to 0.275 | 0.190 | 20 |
| ff, 0.38 V, 70 C | 0.170 to 0.315 | 0.190 | 20 |
| sf, 0.38 V, 70 C | 0.135 to 0.160 | 0.190 | 0 |
| fs, 0.38 V, 70 C | none | 0.190 | 0 |
| sf, 0.45 V, 0 C | 0.185 to 0.215 | 0.225 | 4 |
| fs, 0.45 V, 0 C | 0.345 to 0.365 | 0.225 | 0 |

sf and fs push the band in opposite directions, so resizing trades one for the other. A replica inverter at REF biasing the Schmitt trigger's wells mended sf but not fs in scratch runs, and would change the architecture. sf and fs are outside the specification's corners, and the case stays listed in signoff/pending.
