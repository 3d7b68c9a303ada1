# XP settling after a pad edge

Since the XP side became a copy of the XN side, XP is driven only by the feedback inverter against a reference inverter that sits at mid-supply. At ss_cold it therefore latches long after the outputs have switched. Measured from the pad at VDD/2 to XP at VDD/2 in the delay testbench with XP probed (`signoff sim signoff/houpad.toml delay --corner ss_cold`, re-run with two extra measures, schematic):

| Edge | XP | Outputs (worst) |
|---|---|---|
| pad rising | 6.56 us | 1.53 us |
| pad falling | 2.81 us | 1.62 us |

The second review case S1 is about exactly this. While XP is still low after a rising edge, the feedback PMOS into XN is on and the lower switching point is raised for a while. The in-band testbench still passes at tt, ss_cold and ff_hot, and also at ff, 0.38 V, 70 C, and 20 mismatch samples at each of tt, ss_cold and ff_hot (seed 3) hold too (`signoff sim signoff/houpad.toml inband --corner ss_cold,tt,ff_hot --samples 20 --seed 3`). The input inverter at VDD/2 is strong enough to keep XN low against the feedback PMOS.

The margin is smaller than the static window suggests. In scratch copies of the in-band deck at ss_cold, the pad was returned to a lower level L 2 us after the rising edge, instead of VDD/2 (0.19 V).

| L (V) | 0.185 | 0.175 | 0.165 | 0.16 | 0.15 | 0.13 | 0.11 |
|---|---|---|---|---|---|---|---|
| errors | 0 | 0 | 0 | 0 | 1 | 2 | 2 |

So 2 us after a rising edge the lower point sits between 0.15 and 0.16 V, against about 0.09 V once XP has latched (hysteresis testbench at ss, 0.38 V, 0 C: centre -9.3 mV, width 179 mV). After a falling edge the full upper point holds (no errors up to 0.27 V). The hysteresis is never lost, but for several microseconds after a rising edge at ss_cold it is only about 35 mV below mid-supply. A faster XP needs a lower comparator-to-feedback ratio on the XP side, which moves the centre away from REF again (see the note on the centre at fast, low supply and hot). We keep the centred window, since the case as the review states it (pad back at VDD/2) passes, and record the reduced margin here.
