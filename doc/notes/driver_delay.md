# Delay at ss_cold, driver side

The delay row (tpd_us at most 2 us at ss_cold) failed at 8.53 us, with the pad-falling edges worst (fall_p 7.9 us, fall_n 8.5 us) and VDDG sagging by 62 mV.

There were two causes on the driver side and one outside it. The header gave only about 11 nA at ss_cold, so every rising node in the gated domain waited on it. Every falling node went through an NMOS that gives about a twentieth of the PMOS current per um, into the gates of the next NMOS. And XN itself rises at about 0.08 V/us at ss_cold, so the first stage sees a slow ramp on the pad-falling edge.

The driver and NOR gates take 0.32 to 0.64 us from XN at VDD/2 to the outputs when XN has a 0.25 us edge. With the first-cut Schmitt trigger the row still failed at 4.32 us because of the XN ramp, which belongs to the Schmitt trigger. The macro gets below 2 us once XN reaches VDD/2 within about 1 us of the pad with an edge of a few hundred ns, since the driver side then needs about 0.65 us.

## Attempts

Each attempt was a schematic run at ss_cold. "Scratch" is a copy of the delay testbench with probes on XN, DN, DP and VDDG, the same stimulus, and the corner models that signoff writes. The share is measured from XN at VDD/2.

| Attempt | Change | tpd at ss_cold | Worst share from XN | Run |
|---|---|---|---|---|
| 0 | previous netlists | 8.53 us | 5.38 us | `signoff sim signoff/houpad.toml delay --corner ss_cold` |
| 1 | header n-well tied to ENB | 7.01 us | 4.33 us | scratch |
| 2 | as 1, driver and NOR NMOS at L = 0.35 um, one stage-2 finger | 6.64 us | 3.96 us | scratch |
| 3 | as 2, widths swept with an ideal XN (NOR pull-downs 3.5 to 7 um, stage 2 up to 7 um, pull-ups 1 to 3 um) | | 1.36 us at best | scratch, ideal XN |
| 4 | as 2, all driver NMOS and the NOR D-input pull-downs in a p-well on VDDG, sizes of the note on driver body bias | 4.36 us | 1.88 us (0.65 us with an ideal XN) | `signoff sim signoff/houpad.toml delay --corner ss_cold` |
| 5 | as 4, READY PMOS on XN, DN and DP at 0.42/0.35 um | 4.32 us | 1.86 us (0.64 us with an ideal XN) | `signoff sim signoff/houpad.toml delay --corner ss_cold` |

Attempt 3 shows why widening alone stops working. Each wider NMOS adds its own gate to the node before it, and the best mix of widths left the pad-falling share at 1.36 us even with a fast XN. Body bias (attempt 4) raises the current per um2 of gate by about 12, which is what the sizing could not do.

With the faster XN edge of the present Schmitt trigger (see the note on the slow falling edge) the row is met. The whole sign-off run gives 1.62 us at ss_cold, after the changes in the notes on the hysteresis centre and on output overlap.
