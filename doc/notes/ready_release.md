# READY release and stale gated nodes

READY checks the driver pattern. Both valid states have XN = DP = not DN, so the gate looks at all three and rises only on (XN, DN, DP) = (0, 1, 0) or (1, 0, 1). A small latch then holds READY high until VDDG collapses, because every pad edge passes through two invalid patterns for two gate delays and we do not want CLAMP to pulse then.

Three earlier versions failed on the way.

The first one only looked for DN high or for XN and DP both high. In power-down the header leakage let VDDG float at 0.12 to 0.21 V, and every gated node sat near that level, so DN looked high. At the next enable READY rose at once and the enable bench counted one pulse at tt and ff_hot. The fix has two parts. An NMOS gated by ENB (xng in houpad_iso) now holds VDDG at 0 V while disabled, so the domain always starts from all-low, which READY rejects. This costs about 0.1 nA at ff_hot, because the header now sees the full supply. The check also rejects DN high beside XN or DP high.

The second one used 4 um long devices on XN, DN and DP to filter the pad-edge overlaps. Their gates put about 40 fF on XN, ten times the driver's input, and XN then took 0.6 us to follow VDDG at enable. Every device that reads XN, DN or DP is now near minimum area (about 8 fF in all on XN), and the filtering has moved to the latch.

The third one had no latch and relied on slow pull-downs at READY. It could not reject a pattern that turned invalid after READY had risen, which happened at ff_hot.

One case is still open. With the first-cut Schmitt trigger and the pad held low, XN comes up low at tt and takes about 0.6 us to rise, while DN and DP show a clean pad-high pattern. READY cannot tell that from a settled state, it latches, and OUTP pulses before OUTN rises (enable bench, glitches = 1 at tt, 0 at ff_hot). A Schmitt trigger that powers up in the state set by the pad removes this. Otherwise READY needs a delay after the first valid pattern.
