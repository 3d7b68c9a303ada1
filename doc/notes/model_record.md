# Long record with the Verilog-A model

The Verilog-A model of the Schmitt trigger (model/houpad_schmitt.va) runs the loop of the model bench in 0.26 s against 1.9 s for the extracted core, so we use it for the runs that are too long for the transistors: a fine sweep of REF and a count of false toggles over 10,000 crossings with noise at the pad. `make char-record` runs the model bench (`signoff sim signoff/houpad.toml model --corner C -j 1`) at tt, ss_cold and ff_hot, each at its own supply and temperature, and then char/record.py on copies of the decks that bench leaves. The whole target takes about 7 minutes on two cores. Every deck feeds the Schmitt trigger from VDD through the schematic's header, with the pad ramped through 10 kohm and REF fed through 100 kohm, and the switching points are taken where XN crosses VDD/2.

## Centre against REF

The model's centre, (UTP + LTP)/2 - REF, from the 0.4 mV/us loop of the model bench:

| REF (V) | tt, 0.40 V, 27 C | ss_cold, 0.38 V, 0 C | ff_hot, 0.45 V, 70 C |
|---|---|---|---|
| 0.150 | +28.2 | +16.4 | +30.5 |
| 0.175 | +22.0 | -0.5 | +23.8 |
| 0.190 | +16.0 | -10.0 | +16.1 |
| 0.200 | +11.5 | -16.0 | +10.8 |
| 0.225 | +1.3 | -29.3 | -2.0 |
| 0.250 | -9.1 | -36.0 | -11.7 |

The widths over the same sweep run from 108.0 to 164.7 mV at tt, 131.2 to 183.1 mV at ss_cold and 83.6 to 141.8 mV at ff_hot. The full 5 mV table is in build/char/record/results.md. The centre moves by only part of a REF step (63% at tt, 48% at ss_cold and 58% at ff_hot from 0.15 to 0.25 V), so it sits above REF at low REF and below it at high REF. At tt the worst point is REF = 0.15 V with +28.2 mV, against the 20 mV of the centre_tracking stretch row. At ss_cold the centre crosses REF at 0.175 V and ends 36 mV below it at 0.25 V, because the upper switching point saturates near 280 mV.

The transistor core (extracted by Magic, capacitance only) was run on the same loop at three REF values at tt, and at VDD/2 at the other corners:

| Corner, REF (V) | Core centre - REF (mV) | Model centre - REF (mV) | Core width (mV) | Model width (mV) |
|---|---|---|---|---|
| tt, 0.150 | +28.3 | +28.2 | 108.6 | 108.0 |
| tt, 0.200 | +12.0 | +11.5 | 161.7 | 161.5 |
| tt, 0.250 | -9.3 | -9.1 | 159.4 | 157.7 |
| ss_cold, 0.190 | -9.5 | -10.0 | 182.9 | 181.2 |
| ff_hot, 0.225 | +1.8 | -2.0 | 136.8 | 141.4 |

Off mid-supply the model stays within 1.1 mV of the core on either switching point at tt, which is no worse than at VDD/2. The centre_tracking figure of 25.0 mV at REF = 0.15 V comes from the tracking testbench, which ramps PAD through the ESD network and times the crossing at OUTP, so it differs from the +28.3 mV of this loop on XN.

## Noise at the pad

The noise is a .noise run of the extracted core with header.spice, with the pad source as input and XN as output. The testbench resistors are made noiseless, so the figure is the core's own noise referred to the pad. The pad is biased inside each switching point of the core's loop at VDD/2, with .nodeset putting XN in its state, and the run is accepted only if the operating point converges without gmin stepping and XN is in that state. At ss_cold that needed 20 mV, since at 5 to 15 mV the operating point fell back on gmin stepping and flipped XN. We take this to mean that the loop's ramp runs past the DC fold there, where XP is slow, but we have not checked it.

| Corner | Bias | Inside by (mV) | Gain | 1 Hz to 1 MHz (uV rms) | 1 Hz to 10 MHz (uV rms) |
|---|---|---|---|---|---|
| tt | below UTP | 5 | 1.47 | 299 | 778 |
| tt | above LTP | 5 | 9.14 | 231 | 558 |
| ss_cold | below UTP | 20 | 3.62 | 861 | 993 |
| ss_cold | above LTP | 20 | 3.14 | 728 | 1071 |
| ff_hot | below UTP | 5 | 1.37 | 75 | 237 |
| ff_hot | above LTP | 5 | 6.95 | 78 | 245 |

Flicker noise dominates, so the figures grow toward ss_cold where the currents are smallest. Above 1 MHz the input-referred density keeps rising as the gain falls, but XN no longer follows, so we take the 1 Hz to 1 MHz band.

## False toggles

The model's pad source carries a triangle through the window, from 50 mV below the lower to 50 mV above the upper switching point at VDD/2, with a 200 us period (2.4 to 2.8 mV/us) for 5000 periods, so 10,000 crossings at each corner. A first run with 20 mV of overshoot counted 5000 false toggles at ss_cold. They were no noise. The pad then stays above UTP for only about 9 us, too short for XP to follow, so XN fell at the top of the ramp and rose again at 164 mV on the way down. In series with it a trrandom source adds Gaussian noise, held for 0.5 us a value so that its band is 1 MHz, with the larger rms of the two bias points above. ngspice devices make no noise in a transient, so this noise is an estimate from .noise and not the core's own. The kit header sets `.option seed=1`, which overrides rndseed, so the deck sets the seed with `setseed 1`. Two runs with seed 1 gave the same waveform sample for sample over 500 crossings, and seed 2 gave another.

A toggle is counted when XN leaves the band VDD/2 +- 10 mV on the other side. Each crossing of the noiseless ramp through a switching point owns the time up to the next crossing, so every toggle beyond the first in it is false and a crossing without one is missed. The delay is the median time from a crossing to its first toggle.

| Corner | Pad ramp (mV) | Rate (mV/us) | Noise (uV rms) | Crossings | Toggles | False | Missed | Delay up / down (us) |
|---|---|---|---|---|---|---|---|---|
| tt | 80.7 to 342.2 | 2.61 | 299 | 10000 | 10000 | 0 | 0 | 2.6 / 1.1 |
| ss_cold | 39.4 to 320.6 | 2.81 | 861 | 10000 | 10000 | 0 | 0 | 9.4 / 6.1 |
| ff_hot | 102.3 to 343.7 | 2.41 | 78 | 10000 | 10000 | 0 | 0 | 0.5 / 0.3 |

Every corner gave exactly one toggle per crossing, with seed 1.

Once XN has switched, the pad must come back across the other switching point before XN can toggle again. With widths of 141 to 181 mV at VDD/2 and noise below 1 mV rms that takes an excursion of more than a hundred sigma, so the noise sets no limit here.

## Not run

Only the model was run with noise. The noise is white in the toggle run, so its flicker part is spread evenly over the band rather than concentrated at low frequency. No mismatch, no crossings outside the three corners, no slower wake-line ramp and no noise from the REF source or the pad's own driver were simulated.
