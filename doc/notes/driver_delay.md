# Delay at ss_cold and the driver body bias

The delay row first failed at 8.53 us at ss_cold, pad falling worst. The header gave only about 11 nA, so every rising node in the gated domain waited on it. Every falling node went through an LVT NMOS, which at ss_cold gives about a twentieth of the PMOS current per um, into the gate of the next NMOS. Widening defeated itself, and the best mix still took 1.36 us from an ideal XN edge. And XN itself rose slowly (see the note on the slow XN rise).

We put the header in an n-well on ENB (see the note on the header), and every driver NMOS and the NOR D-input pull-downs in a deep-n-well p-well tied to VDDG. The forward body bias multiplies the NMOS current by about 12 at ss_cold (a 3.5/0.35 device goes from 13.9 to 161 nA). The NOR clamps and cross pull-downs stay in the substrate, because in the p-well the cross pair coupled 44 mV of the enable step into the clamped outputs.

The well junctions raise the tt power from 2.34 to 4.03 nW. The vertical bipolars, bounded with the PDK's own models at full forward bias, add 0.05 nW at tt and 13 nW at ff_hot, and cannot latch below 0.5 V. The MOSFET models were fitted with reverse body bias, so the forward-bias figures are an extrapolation.

| Netlist | tpd_us at ss_cold |
|---|---|
| first cut | 8.53 |
| header and driver wells biased | 4.32 |
| with the present Schmitt trigger | 1.62 |
| 0.42 um fingers, NOR pull-ups biased (note on delay under mismatch) | 1.32 |

Run: `signoff sim signoff/houpad.toml delay --corner ss_cold` (schematic).
