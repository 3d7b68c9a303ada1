# XP does not latch high at the slow, cold points

In a slow PADI ramp on the Schmitt trigger and driver alone, XN switched at all 27 hysteresis points, but with PADI at VDD the node XP reached only 63 mV at ss, 0.38 V, 0 C (also low at ss, 0.38 V, 27 C and ss, 0.40 V, 0 and 27 C). The latch then held XN low with the input inverter alone, the R1 case of the design review.

At ss_cold the comparator switching point sat about 30 mV below VDD/2, so the reference NMOS at REF = VDD/2 beat the 0.9/8 feedback PMOS into XP. A stronger feedback PMOS held XP high but then stuck it there when the pad returned low.

The XP side is now a copy of the XN side, so the reference inverter drifts with the input inverter and sits at its own switching point at REF = VDD/2. A scratch deck on the whole macro holds the pad low for 20 us and high for 40 us.

| Point | XP, pad low (mV) | XP, pad high (mV) |
|---|---|---|
| ss, 0.38 V, 0 C | 2.1 | 376.8 |
| ff, 0.38 V, 70 C | 85.0 | 374.9 |

The hysteresis testbench toggles cleanly at all 27 points and in 100 samples at ss_cold (`signoff sim signoff/houpad.toml hysteresis`, schematic).
