# Header PMOS: on current against off current

The power-down header is the only PMOS that stands off between VDD and the gated domain, so its leakage at ff_hot sets most of the power-down current, while its drive at ss_cold sets how fast VDDG comes up on enable. We compared candidates by the current per um of width conducting at ss, 0 C, VSG = VDS = 0.38 V (Ion) against the current per um off at ff, 70 C, VSG = 0, VDS = 0.45 V (Ioff). The figures are from DC operating points of the schematic devices with the kit's corner models, made by

    make char-header

from the project root. It runs char/header_ion_ioff.spice in ngspice, which prints the table below (currents in pA per um of each device's width, a stack of two counted by the width of one device).

## Results

| Kind | W (um) | L (um) | Stack | Ion (pA/um) | Ioff (pA/um) | Ion/Ioff |
|---|---|---|---|---|---|---|
| lvt | 1 | 0.35 | 1 | 84735 | 93610 | 0.91 |
| lvt | 1 | 0.5 | 1 | 20340 | 15801 | 1.29 |
| lvt | 1 | 1 | 1 | 3639 | 1804 | 2.02 |
| lvt | 1 | 2 | 1 | 927 | 389 | 2.38 |
| lvt | 1 | 4 | 1 | 466 | 174 | 2.67 |
| lvt | 1 | 8 | 1 | 157 | 65.3 | 2.40 |
| lvt | 0.42 | 0.35 | 1 | 100900 | 208430 | 0.48 |
| lvt | 0.55 | 0.35 | 1 | 76376 | 145787 | 0.52 |
| lvt | 3 | 0.35 | 1 | 96014 | 73706 | 1.30 |
| lvt | 5 | 0.35 | 1 | 53249 | 40665 | 1.31 |
| lvt | 7 | 0.35 | 1 | 47348 | 36629 | 1.29 |
| lvt | 5 | 1.5 | 1 | 662 | 255 | 2.60 |
| lvt | 3 | 2 | 1 | 809 | 271 | 2.98 |
| lvt | 4 | 2 | 1 | 650 | 213 | 3.05 |
| lvt | 6 | 2 | 1 | 403 | 137 | 2.93 |
| lvt | 7 | 2 | 1 | 304 | 112 | 2.70 |
| lvt | 5 | 1 | 1 | 1201 | 468 | 2.57 |
| lvt | 5 | 2 | 1 | 578 | 182 | 3.17 |
| lvt | 5 | 4 | 1 | 255 | 79.1 | 3.22 |
| lvt | 5 | 8 | 1 | 101 | 32.0 | 3.15 |
| lvt | 3 | 4 | 1 | 325 | 105 | 3.09 |
| lvt | 7 | 4 | 1 | 204 | 65.1 | 3.13 |
| std | 1 | 0.35 | 1 | 0.430 | 0.0193 | 22.3 |
| std | 1 | 1 | 1 | 0.0157 | 0.000545 | 28.8 |
| hvt | 1 | 0.35 | 1 | 0.00424 | 0.00158 | 2.68 |
| hvt | 1 | 1 | 1 | 0.000349 | 0.0000481 | 7.24 |
| lvt | 1 | 0.35 | 2 | 27140 | 29535 | 0.92 |
| lvt | 1 | 1 | 2 | 1481 | 738 | 2.01 |
| lvt | 5 | 0.35 | 2 | 14894 | 11074 | 1.34 |
| lvt | 5 | 2 | 2 | 272 | 86.1 | 3.16 |
| std | 1 | 0.35 | 2 | 0.188 | 0.00126 | 150 |
| hvt | 1 | 0.35 | 2 | 0.000262 | 0.0000087 | 30.2 |

Standard and HVT devices have far better ratios but conduct well under a picoamp per um at ss_cold, so a header of them would need millimetres of width. Among the LVT devices the ratio is set by length and by the width bin. Short devices are hopeless (below 1.3), the ratio levels off near 3.2 from L = 2 um up, and stacking two devices changes nothing beyond halving the current. Note that the kit's width bins matter at L = 2 um: a 5 um finger gives 3.17, while 5.5 um and wider fingers drop to 3.0 or less, so the header is built from 5 um fingers.

## Chosen size

The header (netlist/houpad_header.spice) is four LVT fingers of W = 5 um, L = 2 um in parallel, 20 um in all. With the n-well at VDD this gives about 11.6 nA at ss_cold and 3.6 nA of leakage at ff_hot. Three fingers (2.7 nA) met the enable row with only 0.4 us to spare at ss_cold, so we took the fourth finger and spent about 0.6 nA over the 3 nA header target, keeping the macro inside the specification's 5 nA.

## Body bias

Even four fingers could not feed the gated domain at ss_cold. Every rising output or driver node draws its charge through the header, and at about 11 nA the header behaves like a current source once VDDG has dropped by 50 mV or so. The delay testbench showed VDDG sagging by 62 mV at ss_cold and the rising edges of DN and OUTP waiting on the header.

The header now sits in an n-well of its own that is tied to ENB. While the macro is enabled ENB is at 0 V, so the source junction is forward biased by the supply and the threshold drops. In power-down ENB is at VDD and the device is exactly the plain header of the table above, so the off current does not change. The figures below are DC operating points of one 5/2 um finger (VSG = VSD = VDD), from a scratch deck with the corner models that signoff writes for each corner.

| Corner | n-well at VDD | n-well at 0 V | Well junction current |
|---|---|---|---|
| ss_cold | 2.86 nA | 40.5 nA | 2.4 pA |
| tt | 82.5 nA | 536 nA | 49 pA |
| ff_hot | 1.40 uA | 3.27 uA | 4.8 nA |

The junction current is taken from VDD only while enabled, and it is sunk by the ENB pull-down. Its share of the active power is given with the driver's in the note on driver body bias. Note that the kit's models were fitted with the body reverse biased, so the forward-bias figures are an extrapolation of the model and must be checked on silicon. The vertical PNP formed by the source, the n-well and the substrate is not in the models either. At 0.45 V of forward bias it can only add current to VSS while enabled, and it does not affect the power-down figures.

The n-well needs its own spacing from the always-on n-well in the layout. Its capacitance loads ENB, and an estimate of 20 fF is placed beside the ENB driver until the header is drawn.

| Figure | Corner | Before | With the body bias |
|---|---|---|---|
| Power-down supply current, worse pad state | ff_hot | 3.77 nA | 3.77 nA |
| Power-down supply current, worse pad state | tt | 0.058 nA | 0.058 nA |
| VDDG droop during the output edges | ss_cold | 62 mV | 8.9 mV |
| Enable settling time | ss_cold | 4.86 us | 2.19 us |

These are schematic figures from `signoff sim signoff/houpad.toml powerdown --corner ff_hot` (and `--corner tt`), `signoff sim signoff/houpad.toml delay --corner ss_cold` and `signoff sim signoff/houpad.toml enable --corner ss_cold`. The "with" column is the macro with the driver and NOR changes described in the note on driver body bias, so it does not isolate the header alone. The "before" column is the previous commit run the same way. With only the header changed, the enable run gave 2.10 us, and a scratch copy of the delay testbench with inner probes gave 11 mV of droop.
