# Slow XN rise on a falling pad at ss_cold

## Symptom

With the first-cut Schmitt trigger (one 0.9/1 input PMOS against three 3.5/0.5 NMOS), the falling-pad delay at ss_cold was 7.9 us on OUTP and 8.5 us on OUTN, against 3.0 and 2.2 us for the rising pad. The in-band testbench at ss_cold gave 6 errors, while tt and ff_hot gave none. Both figures are schematic results of `signoff sim signoff/houpad.toml delay --corner ss_cold` and `signoff sim signoff/houpad.toml inband --corner ss_cold`.

A scratch deck with the in-band stimulus, probing v(xdut.xcore.xn) and v(xdut.xcore.xp), shows what goes wrong. After the pad falls at 40 us, XN only reaches 0.126 V by 42 us and 0.143 V by 43 us, while XP stays above 0.365 V. The pad is back at VDD/2 from 42.2 us, and XN then sinks back to 0.110 V at 45 us and to 1 mV at 59 us. The outputs never take the new state, so every later check fails. The rising edge of the same run is fine, because XN falls through the large input NMOS in 0.2 us.

## Cause

On a falling pad, XN is charged by the input PMOS alone, and at ss_cold several things work against it.

- The input PMOS carried about 3 nA (0.9/1 at 0.38 V) into about 40 fF on XN, 34 fF with XN high and 41 fF with XN low from an AC probe of the node.
- VDDG comes through the power-down header, which gives about 5 nA at ss_cold once VDDG has dropped 20 mV (1.3 nA per finger in a scratch transient). A wider input PMOS therefore only helps until the header runs out, and every um of input NMOS adds about 1.1 fF of drain to XN.
- The lower-point feedback NMOS xnfn is fully on while XP is high and takes a good part of that current.
- The driver does not switch DN until XN is near 0.3 V, and the feedback NMOS into XP conducts almost nothing until XN is above 0.3 V. So XP cannot fall, and the latch cannot close, until XN has made nearly the whole swing.

A faster XP alone does not help. With the pad back at VDD/2 and XP still high, the input inverter and xnfn pull XN back to its old state, and XP cannot fall before XN is high. In our scratch runs at ss_cold, a partly risen XN always fell back.

## Fix

The input inverter is now PMOS-heavy, which puts the ss_cold hysteresis window around VDD/2 and gives XN more pull-up. The other changes remove load or opposing current from XN.

| Device | First cut | Now | Reason |
|---|---|---|---|
| xpi | 1 x 0.9/1 | 6 x 0.9/1, drains shared in pairs | pull-up of XN, 5.4 um2 also lowers the offset sigma |
| xni | 3 x 3.5/0.5 | 2 x 3.5/0.5, shared drain | less drain on XN |
| xnfn | 0.42/0.25 | 2/0.15 | against xpi, 2.5 times weaker at ss_cold and 1.3 times at ff, 0.38 V, 70 C |
| xpfp, xnfp | 2 x 0.9/0.5, 3.5/0.5 | 0.42/0.5, 0.42/0.5 | about 8 fF less on XN |
| xpr, xnr | 0.9/1, 3 x 3.5/0.5 | 0.42/2, 0.42/0.5 | kept far below the XP feedback |

The short feedback NMOS is the main gain after the PMOS. Measured at full gate drive, a 2/0.15 carries 1.5 nA at ss_cold and 280 nA at ff, 0.38 V, 70 C, where four 0.42/0.25 (the first-cut device scaled with the input PMOS) carry 2.6 and 240 nA. It takes less from the slow XN rise and still sets a window of 73 mV at the narrowest hysteresis point.

The timing below comes from the same scratch probe deck with the delay stimulus at ss_cold, measured from the pad at VDD/2 to each node at VDD/2. Delay and in-band errors are from the commands above, schematic.

| Figure (ss_cold) | First cut | Second netlist |
|---|---|---|
| XN, rising pad (us) | 0.19 | 0.20 |
| XP, rising pad (us) | 1.00 | 1.39 |
| OUTP, rising pad (us) | 3.02 | 2.64 |
| XN, falling pad (us) | 3.19 | 0.59 |
| XP, falling pad (us) | 5.77 | 2.27 |
| OUTP, falling pad (us) | 7.91 | 3.35 |
| tpd_us, worst of four | 8.53 | 3.97 |
| vddg_droop_mv | 61.8 | 47.4 |
| in-band errors | 6 | 0 |

With the second netlist XP settled ahead of the outputs on both edges. In a scratch copy of the in-band deck at ss_cold, the pad can return to VDD/2 1.5 us after each edge and the outputs still hold. At 1.2 us they do not.

The price was a window that sat above VDD/2 at tt and ff_hot, by 24 mV at tt, 0.40 V, 27 C and by 31 mV at ff_hot, 0.45 V, 70 C, and the centre-tracking stretch row moved from 51 mV to 72 mV at tt. The XP side has since become a copy of the XN side, which centres the window on REF (see the note on the centre at fast, low supply and hot). The input PMOS is unchanged, and the stronger feedback brings tpd_us at ss_cold from 1.13 to 1.47 us, still inside the 2 us row. The copy also makes XP slow again (see the note on XP settling).

## Delay row

With this netlist the delay row was out of reach, and most of what was left lay outside the Schmitt trigger. The driver, header and NOR changes described in the note on the delay at ss_cold later brought it inside 2 us. On the rising pad XN falls 0.20 us after the pad, yet OUTP follows 2.64 us after it. On the falling pad XN reaches 0.3 V 1.1 us after the pad, DN then takes another 0.8 us to fall through the driver NMOS, and the NOR gates take 1.4 to 2.0 us. These are the attempts, each run as `signoff sim signoff/houpad.toml delay --corner ss_cold` on a scratch copy of the tree with the sizes given (schematic).

| Attempt | tpd_us at ss_cold | Kept |
|---|---|---|
| Comparator and feedback scaled together by 2, 3 and 4, XP side cut to 0.42/0.5 and 1/0.5 | 6.50, 6.34, 6.83 | no, in-band still 6 errors |
| PMOS-heavy input, 2/0.15 xnfn, minimum XP side | 4.05 | yes |
| As above with the input PMOS drains shared in pairs (this netlist) | 3.97 | yes |
| As above with xnfn as six or seven 0.42/0.15 fingers | 3.86, 3.92 | no, width at ss, 0.38 V, 70 C drops to 55.5 and 60.7 mV |
| Eight input PMOS fingers, 1/0.5 xnfp | 3.99 | no, lower point within 13 mV of VDD/2 at ff_hot |
| Input PMOS source on VDD instead of VDDG, earlier variant with four 0.9/1 PMOS | 4.22 | no, power-down current 419 nA at ff_hot |

The last attempt shows how much the header costs the Schmitt trigger. A faster falling edge needs more VDDG current at ss_cold, a lower driver switching point, or a faster driver and NOR.
