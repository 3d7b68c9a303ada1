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

## Output overlap and the remaining failures

With the first-cut driver and isolation, the same command passed all 20 samples at ss_cold and 16 of 20 at ff_hot, and every failure was the both-high flag. Sample 10002, re-run with a 20 ns maximum step, showed the lower output peaking at 268 mV against a flag level of 190 mV, because each NOR output started to rise once the other had fallen to about half supply.

Three later changes removed these failures. The driver and NOR gates were rebuilt (see the note on driver body bias). The hysteresis testbench now runs with a small charge tolerance and rounds its edge counts, because a long step at an ff_hot edge left false toggles and a count of 0.9999999999999999 failed its test for exactly one (see the note on testbench counts). READY's PMOS went to L = 0.5, because at ff, 0.38 V, 70 C it could come up unset with EN high from the start, and the outputs then stayed clamped until the first pad edge (see the note on READY release).

After all three, `signoff sim signoff/houpad.toml hysteresis --corner ff_hot --samples 100 --seed 3 --at vdd=0.38 --at temp=70` passes all 100 samples (schematic), where the earlier netlists failed 13.
