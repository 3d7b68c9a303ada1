# Crossings and the REF hold at skewed process

char/crossings.toml includes the sign-off configuration and adds the crossings that the locked corners leave out, and the kit's skewed process files. `make char-crossings` runs everything below on the schematic in about 10 minutes on two cores.

## Crossings

Each point is one run without mismatch:

`signoff sim char/crossings.toml function enable delay powerdown inband hysteresis --corner POINT --samples 0 --at vdd=VDD --at temp=TEMP -j 2`

| Point | Process | VDD (V) | Temp (C) | R, C | function errors | settle_us | glitches | tpd_us | idd_na | out_pct | inband errors | width_mv | correct |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| limit | | | | | 0 | 5 | 0 | 2 | 5 | 10 | 0 | 50 to 250 | 1 |
| tt | tt | 0.40 | 27 | typical | 0 | 0.390 | 0 | 0.175 | 0.066 | 0.0008 | 0 | 163.9 | 1 |
| ss_cold | ss | 0.38 | 0 | high | 0 | 2.93 | 0 | 1.62 | 0.029 | 0.0039 | 0 | 179.2 | 1 |
| ff_hot | ff | 0.45 | 70 | low | 0 | 0.114 | 0 | 0.051 | 3.78 | 0.0001 | 0 | 149.5 | 1 |
| ss_cold_rc_low | ss | 0.38 | 0 | low | 0 | 2.93 | 0 | 1.62 | 0.029 | 0.0039 | 0 | 179.2 | 1 |
| ff_hot_rc_high | ff | 0.45 | 70 | high | 0 | 0.114 | 0 | 0.051 | 3.78 | 0.0001 | 0 | 149.5 | 1 |
| ss_high_cold | ss | 0.45 | 0 | high | 0 | 0.716 | 0 | 0.563 | 0.034 | 0.0006 | 0 | 231.8 | 1 |
| ff_low_cold | ff | 0.38 | 0 | low | 0 | 0.443 | 0 | 0.172 | 0.070 | 0.0010 | 0 | 124.5 | 1 |
| ss_low_hot | ss | 0.38 | 70 | high | 0 | 0.694 | 0 | 0.228 | 0.140 | 0.0012 | 0 | 121.8 | 1 |
| sf_low_hot | sf | 0.38 | 70 | typical | 0 | 1.29 | 0 | 0.251 | 0.162 | 0.0003 | 6 | 2.5 | 0 |
| fs_low_hot | fs | 0.38 | 70 | typical | 6 | never | 0 | 0.233 | 13.0 | 0.41 | 4 | 13.8 | 0 |
| sf_high_cold | sf | 0.45 | 0 | typical | 0 | 4.34 | 0 | 0.823 | 0.036 | 0.0001 | 4 | 14.2 | 0 |
| fs_high_cold | fs | 0.45 | 0 | typical | 0 | 0.336 | 0 | 0.134 | 0.269 | 0.0011 | 4 | 0.4 | 0 |

Every crossing of ss and ff meets every limit. The passives crossings repeat ss_cold and ff_hot to three digits, because the ESD resistor is the only kit passive in the schematic, so they must be run again on the extracted core.

## REF hold at sf and fs

The kit's sf file raises the LVT PMOS threshold magnitude by 149 mV and lowers the LVT NMOS threshold by 27 mV, and fs does the reverse (155 and 27 mV). ss and ff move both the same way.

The REF band is the range of REF over which the hysteresis testbench keeps both states and toggles cleanly. `make char-crossings-ref` reruns the deck that signoff wrote for the point with REF in 5 mV steps from 0.04 to 0.42 V. ref_hold comes from `signoff sim char/crossings.toml hysteresis --corner POINT --samples 20 --seed 3 --at vdd=VDD --at temp=TEMP -j 2`.

| Point | width (mV) | offset (mV) | inband errors | ref_hold | REF band (V) | VDD/2 (V) |
|---|---|---|---|---|---|---|
| ss, 0.38 V, 70 C | 121.8 | -3.5 | 0 | 20 of 20 | 0.105 to 0.280 | 0.190 |
| ff, 0.38 V, 70 C | 61.8 | 11.9 | 0 | 20 of 20 | 0.170 to 0.325 | 0.190 |
| sf, 0.38 V, 70 C | 2.5 | -19.2 | 6 | 0 of 20 | 0.135 to 0.160 | 0.190 |
| fs, 0.38 V, 70 C | 13.8 | 158.1 | 4 | 0 of 20 | none | 0.190 |
| sf, 0.45 V, 0 C | 14.2 | -10.8 | 4 | 4 of 20 | 0.185 to 0.215 | 0.225 |
| fs, 0.45 V, 0 C | 0.4 | 93.5 | 4 | 0 of 20 | 0.345 to 0.365 | 0.225 |

Each switching point is where a PMOS of one inverter overcomes an NMOS of the other, and XP holds its states through the same pairs. The copied XP side cancels what moves both sides alike, but not a change of that ratio against a fixed VDD/2. At the locked points REF can move 85 mV (ss) and 20 mV (ff) before a state is lost, but VDD/2 lies 10 to 30 mV above the band at sf and 120 mV below it at fs. sf and fs push the band in opposite directions, so resizing only trades one for the other. At fs, 0.38 V, 70 C the pad trips near 350 mV, and the function and enable testbenches fail as well (in a rerun of the function deck with probes, CLAMP never falls below 0.349 V).

A replica inverter at REF driving the Schmitt trigger's wells (a scratch copy of the hysteresis decks) mended sf but not fs, and is an architecture change, so it was not adopted.

## Status

Listed, not mended. At every sf and fs point the hysteresis, inband and ref_hold figures fail, and at fs, 0.38 V, 70 C also function, enable (no output settles within 28 us) and the power-down current. sf and fs are outside the specification's corners, and ref_hold holds at both of its locked points.
