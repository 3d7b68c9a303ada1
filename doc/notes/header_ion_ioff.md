# Header size and its n-well

The header is the only PMOS that stands off between VDD and the gated domain, so its leakage at ff_hot sets most of the power-down current and its drive at ss_cold sets how fast VDDG comes up. `make char-header` prints, for 32 candidates, the current per um at ss, 0 C, VSG = VDS = 0.38 V (Ion) against ff, 70 C, VSG = 0, VDS = 0.45 V (Ioff), from DC operating points.

| Kind | W/L (um) | Ion (pA/um) | Ioff (pA/um) | Ratio |
|---|---|---|---|---|
| lvt | 1/0.35 | 84735 | 93610 | 0.91 |
| lvt | 5/2 | 578 | 182 | 3.17 |
| std | 1/0.35 | 0.430 | 0.0193 | 22.3 |

Standard devices would need millimetres of width at ss_cold. LVT levels off near 3.2 from L = 2 um, and fingers wider than 5 um drop to 3.0. The header is four 5/2 fingers, 3.6 nA of leakage at ff_hot. Three fingers left 0.4 us of enable margin.

At about 11 nA the header starved every rising node at ss_cold (VDDG sagged 62 mV in the delay testbench). Its n-well is now tied to ENB, so it is forward biased only while enabled. One finger then gives 40.5 nA instead of 2.86 nA at ss_cold and in power-down it is the plain header. Power-down current stayed at 3.77 nA at ff_hot, the droop fell to 8.9 mV and the enable time to 2.19 us at ss_cold (`signoff sim signoff/houpad.toml powerdown --corner ff_hot`, `delay` and `enable --corner ss_cold`, schematic).
