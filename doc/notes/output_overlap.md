# Output break before make

DN switches one inverter delay ahead of DP, so with plain two-input NOR gates one output could rise while the other is still high. Each NOR therefore takes the other output as a third input, in the pull-up stack (xpp3, xpn3) and as a substrate pull-down (xnp3, xnn3), and an output can rise only once the other has fallen.

At ff, 0.38 V, 70 C an L = 0.35 LVT PMOS still carries about 55 nA with its gate at its source, so a 0.42/0.35 cross PMOS hardly held the rising output back. The lower output peaked at 118 mV (152 mV in the worst of 20 samples) against the 190 mV at which the testbenches flag both outputs high, and a slightly different draw crossed it.

| Cross PMOS, D pull-downs | tpd_us, ss_cold | Peak, nominal | Peak, worst of 20 |
|---|---|---|---|
| 0.42/0.35, 1.5/0.35 | 1.47 | 118 mV | 152 mV |
| 0.42/0.5, 1.5/0.35 | 2.41 | 43 mV | 65 mV |
| 1.5/0.5, 2.5/0.35 | 1.62 | 51 mV | 74 mV |
| 1/0.5 in an n-well on VSS, 8 x 0.42/0.5 (kept) | 1.32 | 66 mV | 78 mV |

Runs: `signoff sim signoff/houpad.toml delay --corner ss_cold`, and the peak of the lower output from the delay deck at `--corner ff_hot --at vdd=0.38 --at temp=70 --samples 20 --seed 3`, re-run with the peak printed (schematic).
