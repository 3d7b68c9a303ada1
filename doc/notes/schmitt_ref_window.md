# REF hold window and the ref_hold failures

## Symptom

The ref_hold row failed on the first-cut Schmitt trigger. With `signoff sim signoff/houpad.toml hysteresis --corner ss_cold,ff_hot --samples 20 --seed 1 --at vdd=0.38 --at temp=70` (schematic), sample 10001 failed at ss_cold and samples 10003 and 10018 failed at ff_hot.

We suspected the reference inverter. If the two inverters driving XP had the same strength ratio as the two driving XN, the feedback would hold XP only while REF stayed inside a window as wide as the pad's hysteresis, and at ff, 0.38 V, 70 C that is about 60 mV.

## What the runs show

We measured the window directly with a scratch deck on the whole macro. The pad is held at 0 (XP low) or at VDD (XP high), REF is ramped from VDD/2 to the opposite rail in 1 ms, and the deck reports the REF level at which XP crosses VDD/2.

| Corner | First cut, XP low lost at | First cut, XP high lost at | Now, XP low lost at | Now, XP high lost at |
|---|---|---|---|---|
| ff, 0.38 V, 70 C | 56 mV | kept to VDD | 37 mV | kept to VDD |
| ss, 0.38 V, 70 C | kept to 0 | 344 mV | kept to 0 | kept to VDD |
| ss, 0.38 V, 0 C | kept to 0 | 319 mV | kept to 0 | kept to VDD |
| tt, 0.40 V, 27 C | kept to 0 | 382 mV | kept to 0 | kept to VDD |
| ff, 0.45 V, 70 C | kept to 0 | 425 mV | kept to 0 | kept to VDD |

The first cut already had its own, much lower ratio on the XP side, so its window was more than 120 mV away from VDD/2 on either side. Mismatch cannot close that. The failing samples were re-run with the bench's own deck and its flags printed. Every one of them switches once each way on both outputs with 60 to 120 mV of width, and fails only on the flag that both outputs were above VDD/2 at the same moment.

The present netlist keeps the XP side lower still (a 0.42/2 reference PMOS against a 0.42/0.5 feedback NMOS), mainly to take load off XN (see the note on the slow falling edge). The window now reaches 37 mV at ff, 0.38 V, 70 C and covers the whole supply elsewhere.

## Output overlap

The row still misses at ff_hot. With the same command on the present netlist, all 20 samples pass at ss_cold and 16 of 20 at ff_hot (samples 10002, 10010, 10012 and 10014 fail). The mismatch_yield run at ss_cold also covers ss, 0.38 V, 70 C with 100 samples, and all of them pass. Every failure is again the both-high flag. Sample 10002, re-run with a 20 ns maximum step, shows how large the overlap is. The lower of the two outputs peaks at 268 mV, against a flag level of 190 mV.

Each NOR output starts to rise once the other has fallen to about half supply, and at ff_hot the crossing lands near the flag level, so small changes anywhere in the macro move samples across it. The count moves from run to run. Over 100 samples at ff, 0.38 V, 70 C with seed 3, the present netlist fails 13 and a version with a 1/0.5 feedback NMOS into XP fails 10. In the offset_sigma run at tt, 2 of the 100 samples set the flag, and 9 of 100 at tt, 0.38 V, 70 C. The first cut set it at two of the 27 nominal hysteresis points, and the present netlist at none.

This is a margin of the output NOR gates, not of the Schmitt trigger. As a check, a scratch copy with the two cross-coupled PMOS (xpp3, xpn3) at 1/1 instead of 1/0.35 passes all 100 samples at ff, 0.38 V, 70 C with seed 3, but its delay at ss_cold rises from 3.97 to 5.43 us. The NOR gates need a crossing that stays clearly below VDD/2 at ff_hot without slowing the ss_cold edge.
