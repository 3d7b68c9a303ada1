# REF hold window

XP keeps its state only while REF stays inside a window set by the XP side's comparator-to-feedback ratio. With the copied XP side that window is about as wide as the pad's own hysteresis. A scratch deck holds the pad at a rail and ramps REF until XP crosses mid-supply.

| Point | XP low lost at | XP high lost at | VDD/2 |
|---|---|---|---|
| ff, 0.38 V, 70 C | 166 mV | 342 mV | 190 mV |
| ss, 0.38 V, 70 C | 107 mV | 286 mV | 190 mV |
| ss, 0.38 V, 0 C | 76 mV | 278 mV | 190 mV |
| tt, 0.40 V, 27 C | 123 mV | 344 mV | 200 mV |

The narrowest side, 24 mV at ff, 0.38 V, 70 C, is about three times the offset sigma there (8.5 mV). All 100 samples of `signoff sim signoff/houpad.toml hysteresis --corner ff_hot,ss_cold --samples 100 --seed 3 --at vdd=0.38 --at temp=70` keep both states (schematic).

The first ref_hold failures (samples 10001 at ss_cold, 10003 and 10018 at ff_hot, seed 1) were not the window. Each switched cleanly with 60 to 120 mV of width and failed only the both-high flag, which the NOR rework and the testbench fixes removed (see the notes on output break before make and on testbench counts). The pass stays marginal, because at ff, 0.38 V, 70 C the lower output peaks within tens of mV of the flag for some draws.
