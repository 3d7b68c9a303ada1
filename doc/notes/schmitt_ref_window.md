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

The row still misses at ff_hot. With the same command on the present netlist, all 20 samples pass at ss_cold and 18 of 20 at ff_hot (samples 10007 and 10010 fail). The mismatch_yield run at ss_cold also covers ss, 0.38 V, 70 C with 100 samples, and all of them pass. Every failure is again the both-high flag. The nominal ff, 0.38 V, 70 C run shows the cause. Re-run with a 20 ns maximum step, OUTN is still at 191.8 mV when OUTP passes 280 mV, against a flag level of 190 mV. Each NOR output starts to rise once the other has fallen to about half supply, so at ff_hot the crossing lands within a few millivolts of the flag level, and small changes anywhere in the macro move it across. At the 27 hysteresis points, the first cut had two ff_hot points with the flag set and the present netlist has three. In the offset_sigma run at tt, 4 of the 100 samples set it too, and 6 of 100 at tt, 0.38 V, 70 C.

This is a margin of the output NOR gates, not of the Schmitt trigger. The crossing needs to sit clearly below VDD/2, for example with a weaker cross-coupled PMOS in each NOR pull-up stack or a larger lead of DN over DP.
