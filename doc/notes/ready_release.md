# READY release and stale gated nodes

READY releases CLAMP only on one of the two valid driver patterns, (XN, DN, DP) = (0, 1, 0) or (1, 0, 1), and a latch then holds it, because every pad edge passes through invalid patterns for two gate delays. Four earlier versions failed.

| Version | Failure | Fix |
|---|---|---|
| DN high, or XN and DP high | VDDG floated at 0.12 to 0.21 V in power-down, DN looked high, one pulse at the next enable (tt, ff_hot) | xng holds VDDG at 0 V while disabled, and the decode rejects all-low |
| 4 um long devices on XN, DN and DP to filter the edges | 40 fF on XN, which took 0.6 us to follow VDDG | near-minimum devices on those nodes, filtering moved to the latch |
| no latch | a pattern that turned invalid after READY rose got through at ff_hot | the latch |
| no preset | the Schmitt trigger came up with XN low with the pad low at tt, and OUTP pulsed | while CLAMP is high, xpa1 and xpa2 pull XN up whenever PADI is low |

At ff, 0.38 V, 70 C an L = 0.35 LVT PMOS with its gate at its source still carries 55 nA, so CHECK sat at 0.35 V with a valid pattern and READY never set (5 of 100 hysteresis samples, seed 3). Every PMOS of the READY gates is L = 0.5 um since, and function_low_hot keeps that point. READY in power-down has a note of its own.

Runs: `signoff sim signoff/houpad.toml enable --corner C` and `signoff sim signoff/houpad.toml hysteresis --corner ff_hot --samples 100 --seed 3 --at vdd=0.38 --at temp=70` (schematic).
