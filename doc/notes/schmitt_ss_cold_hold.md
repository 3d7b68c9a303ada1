# XP does not latch high at the slow, cold points

## Symptom

In a quasi-static ramp of PADI (200 us each way) on the Schmitt trigger and driver alone, XN switches at every one of the 27 hysteresis points, but with PADI at VDD the node XP only reaches 63 mV at ss, 0.38 V, 0 C. It also stays low at ss, 0.38 V, 27 C (176 mV), ss, 0.40 V, 0 C (109 mV) and ss, 0.40 V, 27 C (289 mV). The latch then holds XN low with the input inverter alone, which is the R1 failure of the design review.

## Cause

At ss_cold the comparator switching point sits about 30 mV below VDD/2, so the reference NMOS at REF = VDD/2 pulls XP down harder than the 0.9/8 feedback PMOS can pull it up. A stronger feedback PMOS into XP (two 0.9/1 in series) held XP high but then left it stuck high when the pad returned low, because the same comparator drift makes the input PMOS too weak against the feedback NMOS into XN.

## Status

Not fixed. The sizing in netlist/houpad_schmitt.spice is a first cut that meets the tt rows. Closing ss_cold needs a comparator pair whose N and P shift together (smaller drift than the 38 mV of the present pair) or feedback devices that track the comparator across corners, for example NMOS and PMOS stacks built from comparator-size devices on both sides.
