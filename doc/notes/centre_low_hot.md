# Hysteresis centre at fast, low supply and hot

## Symptom

In the earlier Schmitt trigger a weak reference inverter (0.42/2 PMOS, 0.42/0.5 NMOS) drove XP against a much stronger feedback inverter. At ff, 0.38 V, 70 C the window centre sat 54.6 mV above VDD/2, with an upper point of 281.9 mV, a lower point of 207.3 mV and a width of 74.7 mV. Mid-supply was then 17 mV below the lower point, so when the in-band testbench returned the pad to VDD/2 after a rising edge, the outputs fell back and the row inband_low_hot counted 4 errors. Over the 27 hysteresis points the centre ran from -30.6 mV (ss, 0.45 V, 0 C) to +54.6 mV (ff, 0.38 V, 70 C).

These are schematic figures from `signoff sim signoff/houpad.toml hysteresis --corner CORNER --samples 0 --at vdd=0.38,0.40,0.45 --at temp=0,27,70` for each corner and `signoff sim signoff/houpad.toml inband --corner ff_hot`, run on the netlist before the change below.

## Cause

XP swung from rail to rail as the complement of XN, and REF hardly moved it. The input inverter alone then set both switching points against feedback devices that were fully on or fully off. Its own switching point drifts with process, supply and temperature (see the note on switching-point drift), and the window drifted with it. The input PMOS was also made heavy on purpose to centre the window at ss_cold, which pushed the centre up at tt and ff.

## Fix

The XP side is now an exact copy of the XN side. The reference inverter has the sizes of the input inverter, and the feedback into XP has the sizes of the feedback into XN. This is the pseudo-differential Schmitt trigger of Bastan et al., "0.4-V Ultra-low-voltage Pseudo-differential CMOS Schmitt Trigger Based on Digital Inverter" (sections 2 and 3). Whatever moves the switching point of one inverter moves the other by about the same amount, so the pad switches about REF rather than about the input inverter's own switching point.

| Devices | Before | Now |
|---|---|---|
| xpi, xpr | 6 x 0.9/1, 0.42/2 | 6 x 0.9/1 each |
| xni, xnr | 2 x 3.5/0.5, 0.42/0.5 | 2.75/0.5 and 2 x 2/0.15 each |
| xpfn, xpfp | 0.42/1.5, 0.42/0.5 | 2 x 0.42/1.5 each |
| xnfn, xnfp | 2/0.15, 0.42/0.5 | 2 x 2.1/0.15 each |

Two things changed beyond the copy. First, the feedback is twice as strong as before. In the pseudo-differential pair both nodes sit near mid-supply at the switching point, so the feedback must be comparable in strength with the comparators for the loop to regenerate. A plain copy of the earlier sizes kept 0.3 mV of width at ff, 0.38 V, 70 C. Second, the comparator NMOS mixes one long and two short fingers. With the two 3.5/0.5 fingers of the earlier netlist the centre still fell to -25.2 mV at ss, 0.45 V, 0 C, because that pair drifts by 38 mV. Short fingers drift less, but on their own they lose loop gain at ff_hot, and the width then varies too much over temperature to stay inside 50 to 250 mV.

The window centre now sits within 20.1 mV of REF at all 27 points. Each cell gives the centre minus VDD/2 and the width, both in mV.

| Corner | VDD (V) | 0 C | 27 C | 70 C |
|---|---|---|---|---|
| tt | 0.38 | 16.0 / 166.4 | 12.8 / 140.0 | 10.1 / 99.3 |
| tt | 0.40 | 13.6 / 187.2 | 11.5 / 163.9 | 9.1 / 123.1 |
| tt | 0.45 | 3.2 / 239.1 | 2.2 / 217.9 | 0.4 / 176.4 |
| ss | 0.38 | -9.3 / 179.0 | -6.6 / 151.5 | -3.6 / 121.9 |
| ss | 0.40 | -11.6 / 192.8 | -9.0 / 168.3 | -6.1 / 140.2 |
| ss | 0.45 | -20.0 / 231.8 | -17.3 / 212.8 | -14.3 / 185.2 |
| ff | 0.38 | 17.0 / 124.8 | 12.7 / 97.7 | 11.8 / 61.5 |
| ff | 0.40 | 18.4 / 157.6 | 13.2 / 128.6 | 10.8 / 88.2 |
| ff | 0.45 | 10.4 / 223.9 | 4.9 / 193.5 | -0.2 / 149.3 |

At ff, 0.38 V, 70 C the upper point is 232.6 mV and the lower point 171.0 mV, so mid-supply lies 19 mV above the lower point and 43 mV below the upper one, and inband_low_hot counts no errors. The table comes from `signoff sim signoff/houpad.toml hysteresis --corner tt,ss_cold,ff_hot --samples 0 --at vdd=0.38,0.40,0.45 --at temp=0,27,70` and the in-band figure from `signoff sim signoff/houpad.toml function delay enable power powerdown inband tracking --corner tt,ss_cold,ff_hot`, both schematic.

The price is in the other rows, all still met.

| Row | Before | Now |
|---|---|---|
| delay.tpd_us at ss_cold | 1.13 | 1.47 |
| power.active_nw at tt | 2.4 | 6.7 |
| offset_sigma at tt (mV) | 7.1 | 6.6 |
| hysteresis width, least and greatest (mV) | 74.7, 192.6 | 61.5, 239.1 |

The later NOR change (see the note on output overlap) takes the delay at ss_cold to 1.62 us and the active power at tt to 6.81 nW in the whole sign-off run. The delay grows with the strength of the feedback, which works against the slow rise of XN on a falling pad at ss_cold (see the note on the slow falling edge). In scratch copies run with the same delay bench, a plain copy of the earlier sizes gave 1.15 us, doubled feedback 1.41 us and tripled feedback 1.82 us. The active power grows because the reference inverter sits at mid-supply and fights the feedback into XP, which adds about 11 nA at tt with the pad low. The "before" figures come from the same commands on the earlier netlist, the offset sigma from `signoff sim signoff/houpad.toml hysteresis` (default seed), the delay and power from `signoff sim signoff/houpad.toml delay power --corner tt,ss_cold`, all schematic.

## Attempts

Each attempt is a scratch copy of the tree with the sizes given, judged by the 27-point hysteresis command above (schematic). Unless stated, the XP side copies the XN side, and the input PMOS is six 0.9/1 fingers.

| Attempt | Centre (mV) | Width (mV) | Result |
|---|---|---|---|
| Copy of the earlier XN side (0.42/1.5 and 2/0.15 feedback) | -18.2 to 14.3 | 0.3 to 151.6 | no hysteresis at ff, 70 C, 0.38 and 0.40 V |
| As above, feedback doubled (2 x 0.42/1.5, 2 x 2/0.15) | -25.2 to 18.1 | 65.9 to 219.5 | every row met, centre misses at ss, 0.45 V |
| As above, feedback tripled | -29.0 to 26.0 | 118.6 to 261.6 | width over 250 mV |
| Feedback in the comparator's own bins, a third of its strength | -36.6 to 46.3 | 0.0 to 348.6 | no hysteresis at ff, 70 C |
| Comparator NMOS 3 x 2/0.15, one 0.42/1.5 feedback PMOS | -17.0 to 14.3 | 50.0 to 254.7 | width over 250 mV |
| 40 random points, 6 to 8 input PMOS, 2 to 4 feedback PMOS at L = 1 to 2, 2 to 3 feedback NMOS of 1.5 to 2.5/0.15, one more or less REF PMOS | spread never below 40 mV with the width in range | | none kept |
| Comparator NMOS 2.75/0.5 and 2 x 2/0.15, 2 x 2/0.15 feedback NMOS | -18.7 to 18.4 | 55.5 to 235.3 | met, 5 mV of width margin |
| As above with 2 x 2.1/0.15 feedback NMOS (this netlist) | -20.0 to 18.4 | 61.5 to 239.1 | kept |

Across these, a wider window always came with a wider spread of the centre, and the spread and the width could not both be improved by the feedback sizes alone. Changing the reference inverter alone did not shift the window evenly either. One more REF PMOS finger moved the highest centre down by 4.5 mV but the lowest by only 0.9 mV.

## Status

Fixed on the schematic. The lowest centre, -20.0 mV at ss, 0.45 V, 0 C, is at the edge of the 20 mV aim. The centre-tracking stretch row is still missed (see the note on centre tracking).
