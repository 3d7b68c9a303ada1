# XP settling after a pad edge

Open, with a reduced margin. At ss_cold XP latches several microseconds after the outputs have switched, and until it does the lower switching point is raised.

With the XP side a copy of the XN side, XP is driven only by the feedback inverter against a reference inverter at mid-supply. From the pad at VDD/2 to XP at VDD/2 at ss_cold, XP takes 6.56 us after a rising pad and 2.81 us after a falling one, against 1.53 and 1.62 us for the worst output (delay deck re-run with XP probed, schematic).

The in-band testbench returns the pad to VDD/2 2 us after each edge, and it passes at every corner, at ff, 0.38 V, 70 C and in 20 samples a corner (`signoff sim signoff/houpad.toml inband --corner ss_cold,tt,ff_hot --samples 20 --seed 3`). Returning the pad to a lower level L instead, in scratch copies at ss_cold:

| L (V) | 0.185 | 0.165 | 0.16 | 0.15 | 0.11 |
|---|---|---|---|---|---|
| errors | 0 | 0 | 0 | 1 | 2 |

So for a few microseconds after a rising edge the lower point sits near 0.155 V, against 0.09 V once XP has latched. A faster XP needs a lower ratio on the XP side, which moves the centre off REF again, so we keep the centred window.
