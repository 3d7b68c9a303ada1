# READY release and stale gated nodes

READY checks the driver pattern. Both valid states have XN = DP = not DN, so the gate looks at all three and rises only on (XN, DN, DP) = (0, 1, 0) or (1, 0, 1). A small latch then holds READY high until VDDG collapses, because every pad edge passes through two invalid patterns for two gate delays and we do not want CLAMP to pulse then.

Three earlier versions failed on the way.

The first one only looked for DN high or for XN and DP both high. In power-down the header leakage let VDDG float at 0.12 to 0.21 V, and every gated node sat near that level, so DN looked high. At the next enable READY rose at once and the enable bench counted one pulse at tt and ff_hot. The fix has two parts. An NMOS gated by ENB (xng in houpad_iso) now holds VDDG at 0 V while disabled, so the domain always starts from all-low, which READY rejects. This costs about 0.1 nA at ff_hot, because the header now sees the full supply. The check also rejects DN high beside XN or DP high.

The second one used 4 um long devices on XN, DN and DP to filter the pad-edge overlaps. Their gates put about 40 fF on XN, ten times the driver's input, and XN then took 0.6 us to follow VDDG at enable. Every device that reads XN, DN or DP is now near minimum area (about 8 fF in all on XN), and the filtering has moved to the latch.

The third one had no latch and relied on slow pull-downs at READY. It could not reject a pattern that turned invalid after READY had risen, which happened at ff_hot.

A fourth version failed on power-up with the pad held low. The first-cut Schmitt trigger came up with XN low at tt and took about 0.6 us to rise, while DN and DP already showed a clean pad-high pattern. READY latched it and OUTP pulsed before OUTN rose (enable bench, glitches = 1 at tt).

The present version presets the latch instead of waiting. While CLAMP is high, a small PMOS pair from VDDG pulls XN up whenever PADI is low, so the Schmitt trigger comes up in the pad's state. RELEASE (not CLAMP) turns the assist off once the outputs are released. READY's pull-up also waits for LOWG, a VDDG level detector fed from VDD, so the latch cannot set on a half-risen domain. The NAND that makes CLAMP uses 3.5/0.5 um NMOS, because the 4/2 um stack let CLAMP fall too slowly at ss_cold.

| Corner | settle_us | glitches |
|---|---|---|
| tt | 0.43 | 0 |
| ss_cold | 2.19 | 0 |
| ff_hot | 0.13 | 0 |

These are schematic figures from the enable testbench (`signoff sim signoff/houpad.toml enable --corner C`, one run a corner), with the body-biased header and driver. Before those changes ss_cold took 4.86 us, most of it spent charging VDDG through the header.

In power-down READY is left floating, and the n-well junction of its pull-up lifts it to about 0.27 V at ss_cold (scratch transient). CLAMP then starts to fall as soon as EN rises, before READY is set. We tried an NMOS from READY to VSS gated by ENB, so that CLAMP would sit at the full supply while VDDG comes up. The outputs stayed down (peak 16 mV instead of 18 mV at ss_cold), but settle_us at ss_cold rose to 5.37 us, because READY then starts from 0 V and its minimum pull-up has to lift it all the way. The pull-down was removed. The 18 mV peak is the level the clamped outputs reach at ss_cold while VDDG rises, against the 38 mV (10 % of VDD) that the enable testbench counts as a pulse.
