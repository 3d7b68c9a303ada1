# Scratch re-runs of a mismatch sample disagree with the bench

## Symptom

To see why a ref_hold sample failed, we re-ran the deck that signoff had written for it (ff_hot, 0.38 V, 70 C, sample 10003) with plain `ngspice -b run.sp` in a scratch folder. The re-run printed a width of 28.2 mV and correct = 1, while the signoff run of the same deck had printed 62.1 mV and correct = 0.

## Cause

The scratch folder had no .spiceinit, so ngspice ran without `set ngbehavior=hsa`, and the same seed then gave a different mismatch draw. We did not trace which part of the kit the setting affects. It moves nominal figures too, though less. A single 1/1 LVT PMOS at ss_cold carries 3.64 nA at full drive with the setting and 3.42 nA without it.

## Fix

Every scratch deck in our work now runs with a copy of char/.spiceinit beside it, as `make char-schmitt` already does. With it, the re-run of sample 10003 gives 62.1 mV and correct = 0, the same as signoff.
