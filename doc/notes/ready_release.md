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
| tt | 0.39 | 0 |
| ss_cold | 2.93 | 0 |
| ff_hot | 0.11 | 0 |

These are schematic figures from the enable testbench (`signoff sim signoff/houpad.toml enable --corner C`, one run a corner), with the body-biased header and driver, the L = 0.5 um PMOS of the last section, the centred Schmitt trigger and the NOR sizes of the note on output overlap. Before those changes ss_cold took 4.86 us, most of it spent charging VDDG through the header.

In power-down READY is left floating, and the n-well junction of its pull-up lifts it to about 0.27 V at ss_cold (scratch transient). CLAMP then starts to fall as soon as EN rises, before READY is set. We tried an NMOS from READY to VSS gated by ENB, so that CLAMP would sit at the full supply while VDDG comes up. The outputs stayed down (peak 16 mV instead of 18 mV at ss_cold), but settle_us at ss_cold rose to 5.37 us, because READY then starts from 0 V and its minimum pull-up has to lift it all the way. The pull-down was removed. The 18 mV peak is the level the clamped outputs reach at ss_cold while VDDG rises, against the 38 mV (10 % of VDD) that the enable testbench counts as a pulse.

## Fast, low supply and hot

A fifth version failed at ff, 0.38 V, 70 C, a point that among the locked rows only the hysteresis testbench reaches. There the function testbench gave 2 errors and the enable testbench never settled (57.9 us over a 30 us run), and 5 of 100 mismatch samples of the hysteresis testbench (seed 3) kept both outputs low until the first pad edge. An L = 0.35 LVT PMOS at that point carries 55 nA with its gate at its source, as much as a 0.42/1 NMOS fully on, so every gate of the READY logic was ratioed and CHECK sat at 0.35 V with a valid pattern at its inputs. All PMOS of the READY logic are now L = 0.5 um, which cuts that current to 4.5 nA (DC operating point, ff models, 70 C). The function and enable testbenches at ff, 0.38 V, 70 C then pass (settle_us 0.19), and the project row function_low_hot keeps that case. With L = 0.35 um and the earlier Schmitt trigger the enable testbench gave 0.43, 2.19 and 0.13 us at tt, ss_cold and ff_hot, and 0.37, 2.66 and 0.11 us with L = 0.5 um.
