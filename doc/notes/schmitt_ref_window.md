# REF hold window and the ref_hold failures

## Symptom

The ref_hold row failed on the first-cut Schmitt trigger. With `signoff sim signoff/houpad.toml hysteresis --corner ss_cold,ff_hot --samples 20 --seed 1 --at vdd=0.38 --at temp=70` (schematic), sample 10001 failed at ss_cold and samples 10003 and 10018 failed at ff_hot.

We suspected the reference inverter. If the two inverters driving XP had the same strength ratio as the two driving XN, the feedback would hold XP only while REF stayed inside a window as wide as the pad's hysteresis, and at ff, 0.38 V, 70 C that is about 60 mV.

## What the runs show

We measured the window directly with a scratch deck on the whole macro. The pad is held at 0 (XP low) or at VDD (XP high), REF is ramped from VDD/2 to the opposite rail in 1 ms, and the deck reports the REF level at which XP crosses VDD/2.

| Corner | First cut, XP low lost at | First cut, XP high lost at | Weak reference inverter, XP low lost at | Weak reference inverter, XP high lost at |
|---|---|---|---|---|
| ff, 0.38 V, 70 C | 56 mV | kept to VDD | 37 mV | kept to VDD |
| ss, 0.38 V, 70 C | kept to 0 | 344 mV | kept to 0 | kept to VDD |
| ss, 0.38 V, 0 C | kept to 0 | 319 mV | kept to 0 | kept to VDD |
| tt, 0.40 V, 27 C | kept to 0 | 382 mV | kept to 0 | kept to VDD |
| ff, 0.45 V, 70 C | kept to 0 | 425 mV | kept to 0 | kept to VDD |

The first cut already had its own, much lower ratio on the XP side, so its window was more than 120 mV away from VDD/2 on either side. Mismatch cannot close that. The failing samples were re-run with the bench's own deck and its flags printed. Every one of them switches once each way on both outputs with 60 to 120 mV of width, and fails only on the flag that both outputs were above VDD/2 at the same moment.

The next netlist kept the XP side lower still (a 0.42/2 reference PMOS against a 0.42/0.5 feedback NMOS), mainly to take load off XN (see the note on the slow falling edge). Its window reached 37 mV at ff, 0.38 V, 70 C and covered the whole supply elsewhere, but XP no longer followed REF, and the hysteresis centre drifted away from it (see the note on the centre at fast, low supply and hot).

## With the copied XP side

The XP side is now an exact copy of the XN side, so both sides have the same comparator-to-feedback ratio, and the REF hold window is about as wide as the pad's hysteresis. The same scratch deck gives:

| Corner | XP low lost at | XP high lost at | VDD/2 |
|---|---|---|---|
| ff, 0.38 V, 70 C | 166 mV | 342 mV | 190 mV |
| ss, 0.38 V, 70 C | 107 mV | 286 mV | 190 mV |
| ss, 0.38 V, 0 C | 76 mV | 278 mV | 190 mV |
| tt, 0.40 V, 27 C | 123 mV | 344 mV | 200 mV |
| ff, 0.45 V, 70 C | 133 mV | 371 mV | 225 mV |

The narrowest side is 24 mV, below VDD/2 at ff, 0.38 V, 70 C, close to the pad's own lower point there (171 mV). The offset sigma there is 8.5 mV, from the 100-sample command below, so the window holds in the mismatch runs. `signoff sim signoff/houpad.toml hysteresis` passes the row ref_hold with all 20 samples at both corners, and `signoff sim signoff/houpad.toml hysteresis --corner ff_hot,ss_cold --samples 100 --seed 3 --at vdd=0.38 --at temp=70` passes all 100 samples at each corner (schematic).

## Output overlap and the remaining failures

With the first-cut driver and isolation, the same command passed all 20 samples at ss_cold and 16 of 20 at ff_hot, and every failure was the both-high flag. Sample 10002, re-run with a 20 ns maximum step, showed the lower output peaking at 268 mV against a flag level of 190 mV, because each NOR output started to rise once the other had fallen to about half supply.

Three later changes removed these failures. The driver and NOR gates were rebuilt (see the note on driver body bias). The hysteresis testbench now runs with a small charge tolerance and rounds its edge counts, because a long step at an ff_hot edge left false toggles and a count of 0.9999999999999999 failed its test for exactly one (see the note on testbench counts). READY's PMOS went to L = 0.5, because at ff, 0.38 V, 70 C it could come up unset with EN high from the start, and the outputs then stayed clamped until the first pad edge (see the note on READY release).

After all three, `signoff sim signoff/houpad.toml hysteresis --corner ff_hot --samples 100 --seed 3 --at vdd=0.38 --at temp=70` passes all 100 samples (schematic), where the earlier netlists failed 13.

This pass is marginal. A scratch copy of that netlist which differed only in its instance names and in the drain areas of its 0.42 um devices (0.1218 instead of 0.122 um2) failed samples 30043 and 30098 of the same command, both on the both-high flag. Early candidates with the copied XP side failed one sample each. In a re-run of one of them (sample 30058, with 2 x 2/0.15 feedback NMOS), OUTP rose and OUTN fell within 6 ns of each other, and the lower output peaked at 203 mV. For some mismatch draws the race between the two NOR gates at ff, 0.38 V, 70 C therefore ends within a few millivolts of the flag level, and a small change anywhere in the macro can move a sample across it. The present netlist passes all 100 samples.
