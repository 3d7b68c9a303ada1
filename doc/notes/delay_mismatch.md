# Delay under mismatch at ss_cold

Over 20 mismatch samples at ss_cold, tpd_us ran from 1.44 to 2.05 us against the 2 us row (nominal 1.62 us). Timing each stage between VDD/2 crossings showed most of the spread in the minimum driver devices (0.42/0.35 first-stage PMOS, 1/0.35 second-stage NMOS) and in the NOR pull-up, where the 1.5/0.5 cross-coupled PMOS gave about 14 nA, so a rising output took over 0.4 us.

The NOR pull-ups on DP, DN and the other output now sit in an n-well tied to VSS, forward biased by VDDG while enabled, with a 1/0.5 cross-coupled PMOS. The D-input pull-downs are eight 0.42/0.5 fingers, which keep the overlap at ff, 0.38 V, 70 C near its old value (66 mV nominal, 78 mV worst of 20). Both driver stages use 0.42 um fingers, the bins with the most current per um2 of gate at ss_cold. The p-well estimate grows to 30 fF.

| ss_cold, ns | Nominal before | Nominal after | Sample 15 before | Sample 15 after |
|---|---|---|---|---|
| pad to XN, falling pad | 454 | 474 | 599 | 628 |
| XN to DN, falling pad | 488 | 470 | 716 | 640 |
| DN to DP, falling pad | 152 | 131 | 204 | 182 |
| OUTN rise after OUTP fall | 414 | 159 | 417 | 193 |
| tpd_us | 1.62 | 1.32 | 2.05 | 1.73 |

The slowest samples are now set by the XN rise of the Schmitt trigger. Figures are schematic, from `signoff sim signoff/houpad.toml delay --corner ss_cold --samples 20 -j 2` and a scratch copy of its decks with inner probes.
