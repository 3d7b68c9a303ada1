# Delay under mismatch at ss_cold

Over 20 mismatch samples at ss_cold tpd_us ran from 1.44 to 2.05 us against the 2 us row (nominal 1.62 us). Timing each stage between VDD/2 crossings put most of the spread in the minimum driver devices and in the NOR pull-up, where the 1.5/0.5 cross-coupled PMOS gave about 14 nA, so a rising output took over 0.4 us.

Both driver stages now use 0.42 um fingers, which give the most current per um2 of gate at ss_cold. The NOR pull-ups on DP, DN and the other output sit in an n-well tied to VSS, forward biased by VDDG only while enabled, and eight 0.42/0.5 D pull-down fingers keep the overlap at ff, 0.38 V, 70 C near its old value (78 mV worst of 20).

| ss_cold, falling pad (ns) | Before | After |
|---|---|---|
| XN to DN | 488 | 470 |
| OUTN rise after OUTP fall | 414 | 159 |
| tpd_us, nominal | 1.62 | 1.32 |
| tpd_us, worst of 20 | 2.05 | 1.69 |

The stage timings, the overlap and the loaded run below are from the netlists before the READY rework, and the tpd rows from the sign-off run after it. The slowest samples are now set by the XN rise. With 40 fF more on XN and 25 fF on DN and DP, a scratch run gave 2.76 us, so the drawn core must keep those nets short. The vertical PNP of the VSS well is not bounded yet, and its junctions take the active power at ff_hot to 570 nW (9.2 nW at tt).

Runs: `signoff sim signoff/houpad.toml delay --corner ss_cold --samples 20`, `power --corner tt,ff_hot` and scratch copies with inner probes (schematic).
