# Driver and NOR stages with body bias on VDDG

The driver takes XN through two inverters (DN = not XN, DP = XN), and the two NOR gates make OUTP and OUTN from DP and DN with the usual clamp and cross-coupled inputs. At ss_cold an LVT NMOS gives about 12 nA per um2 of gate at best (L = 0.35 um, W of 3.5 um or more), while an LVT PMOS at L = 0.35 um gives 85 to 100 nA per um of width. Every falling node was therefore slow, and the NMOS gates that each stage presents to the one before made widening self-defeating.

## Body bias

Every NMOS in the driver, and the two D-input pull-downs of the NOR gates (xnp1, xnn1), now sits in a p-well inside a deep n-well. The p-well is tied to VDDG and the deep n-well to VDD. While enabled the source junctions are forward biased by VDDG, which multiplies the current at ss_cold by about 12 (a 3.5/0.35 um device goes from 13.9 nA to 161 nA at VGS = VDS = 0.38 V, DC operating point with the ss models at 0 C). In power-down VDDG is held at 0 V, so the bias goes away with the domain and the always-on leakage does not change.

The clamps (xnp2, xnn2) and the cross-coupled pull-downs (xnp3, xnn3) stay in the substrate. The clamps must hold with VDDG at 0 V. The cross-coupled pair was tried in the p-well too, and the junction capacitance then coupled the VDDG step at enable into the clamped outputs (44 mV on OUTN at ss_cold against the 38 mV glitch threshold, enable glitches = 2). In the substrate the peak is 18 mV.

The forward-biased junctions of both wells draw current while enabled. The power testbench (`signoff sim signoff/houpad.toml power --corner C`, schematic) gives the active power below, against the previous commit run the same way.

| Corner | Before | With both wells biased |
|---|---|---|
| tt | 2.34 nW | 4.03 nW |
| ff_hot | 199 nW | 327 nW |

About 0.8 nW of the rise at tt comes from the shorter READY PMOS (0.42/0.35 um on XN, DN and DP), which cut the load on those nodes. The row is 40 nW at tt, so this leaves plenty of room. There is no active power row at ff_hot.

The p-well capacitance is an estimate (20 fF from VDDG to VDD in houpad_driver) until the block is drawn. Note that the kit's models were fitted with the body reverse biased, so the forward-bias figures are an extrapolation. The vertical bipolars that the biased wells form are not part of the MOSFET models, so we bounded them with the kit's own bipolar models in a DC run (`.lib sky130.lib.spice` at each corner, base-emitter and collector voltage at the supply). The vertical NPN of the driver (n+ in the p-well, collector in the deep n-well at VDD) was taken as sky130_fd_pr__npn_05v5_W1p00L1p00 scaled to the 3.5 um2 of n+ in the p-well. The vertical PNP of the header (p+ in the ENB well, collector in the substrate) was taken as sky130_fd_pr__pnp_05v5_W0p68L0p68 scaled to the 11.6 um2 of p+ in the header well. Every junction was assumed fully forward biased, which overstates both.

| Corner | NPN collector current | PNP emitter current | Added power |
|---|---|---|---|
| tt, 0.40 V, 27 C | 27 pA | 0.10 nA | 0.05 nW |
| ff, 0.45 V, 70 C | 7.2 nA | 22 nA | 13 nW |

Both are small beside the 40 nW row at tt and the 327 nW the macro already draws at ff_hot. With a supply below 0.5 V the two bipolars cannot hold each other on, so latch-up is not a concern.

## Sizes

| Device | Size (um) | Body | Reason |
|---|---|---|---|
| xpd (XN to DN) | 0.42/0.35 | VDD | minimum load on XN |
| xnd (XN to DN) | 2/0.35 | VDDG | 0.7 um2 of gate on XN instead of 1.75 |
| xpp (DN to DP) | 1/0.35 | VDD | DP rises early on the slow fall of DN |
| xnp (DN to DP) | 1/0.35 | VDDG | |
| NOR pull-ups, CLAMP and D inputs | 2/0.35 | VDD | |
| NOR pull-ups, other output | 1.5/0.5 | VDD | turns off at ff, 0.38 V, 70 C (see the note on output overlap) |
| NOR D-input pull-downs | 2.5/0.35 | VDDG | |
| NOR cross pull-downs | 1/0.35 | VSS | |

## Results

The share of the driver and NOR gates was measured from XN crossing VDD/2 to the output crossing VDD/2. "Ideal XN" is a scratch copy of the delay testbench in which the Schmitt trigger is replaced by a source that moves XN with 0.25 us ramps. "Real XN" is the same copy with the present Schmitt trigger. Both are schematic runs of the whole macro with inner probes.

| ss_cold, us | rise_p | rise_n | fall_p | fall_n |
|---|---|---|---|---|
| Previous netlists, ideal XN | 2.26 | 1.49 | 1.72 | 2.34 |
| Previous netlists, real XN | 2.85 | 2.05 | 4.75 | 5.38 |
| Present netlists, ideal XN | 0.64 | 0.35 | 0.32 | 0.58 |
| Present netlists, real XN | 0.69 | 0.39 | 1.59 | 1.86 |

With an ideal XN every edge is now under 0.7 us. With the present Schmitt trigger XN rises at only 0.08 V/us at ss_cold, and DN cannot fall until XN is near the top (about 0.3 V), so 1.1 us of the pad-falling share is spent waiting on XN. Making the first stage larger does not help. A 3.5/0.5 um first stage fell 0.2 us sooner behind XN but loaded XN enough to slow it by 0.35 us.

The delay testbench itself (`signoff sim signoff/houpad.toml delay --corner C`, schematic) gives:

| Corner | rise_p | rise_n | fall_p | fall_n | tpd_us | vddg_droop_mv |
|---|---|---|---|---|---|---|
| tt | 0.124 | 0.102 | 0.231 | 0.251 | 0.251 | 14.2 |
| ss_cold | 0.867 | 0.564 | 4.05 | 4.32 | 4.32 | 8.9 |
| ff_hot | 0.047 | 0.043 | 0.061 | 0.065 | 0.065 | 15.3 |

With the first-cut Schmitt trigger the ss_cold figure missed the 2 us row, because XN reached VDD/2 2.5 us after the pad on the falling edge. With the present Schmitt trigger the whole sign-off run gives 1.62 us. The attempts on the driver side are in the note on driver delay.
