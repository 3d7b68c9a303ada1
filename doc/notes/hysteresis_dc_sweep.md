# Hysteresis bench gave no width from a DC sweep

## Symptom

The first hysteresis bench swept the pad source with two `dc` analyses, 0 to VDD and back in 0.5 mV steps, and read the switching points where OUTP crossed VDD/2. On a Schmitt trigger that showed about 160 mV of width in a slow transient ramp, both sweeps crossed at the same pad level, and at some points the up sweep even switched below the down sweep (width_mv = -124 at tt).

## Cause

A DC sweep gives no dynamics, so the latch holds its old state only if every Newton solve starts close enough to it. The run log showed dynamic gmin stepping at the start of the down sweep, which settles the latch wherever the stepping lands. We did not trace which points lost the branch, because a transient ramp is the usual way to measure hysteresis and costs little here.

## Fix

The bench now drives the pad with a slow PWL ramp in a transient run, 0 to VDD in 1 ms and back, so the slope is 0.4 mV/us. An output delay of about 1 us at ss_cold then moves a switching point by less than 0.5 mV, inside the 1 mV that the bench must resolve. A run takes well under a second of CPU at tt.
