# HOUPAD datasheet

HOUPAD is a hard input-pad macro for SKY130 implantable chips. It brings a 0.4 V wake or data line from a bond pad into the always-on domain and gives both polarities of a clean logic level.

The pad passes through a dual-diode ESD network with a poly series resistor into PADI. A fully differential Schmitt trigger made only of CMOS inverters compares PADI with the REF pin. An input inverter drives XN from PADI and a copy of it drives XP from REF, and a cross-coupled inverter pair across XN and XP closes the latch. The hysteresis window is therefore centred on REF, which is set to VDD/2 for every figure below. A buffer turns XN into DN and DP, and two NOR gates pass them to OUTN and OUTP.

While EN is low a PMOS header disconnects the Schmitt trigger and the driver from VDD, and the NOR gates hold both outputs low. When EN rises, the release logic keeps the outputs clamped until the gated supply is up and the latch shows a valid state, and it presets the latch from the pad in the meantime. With the pad at either rail, the enable testbench sees no glitch on either output at any corner. With the pad inside the window, or just above the upper switching point, the latch can be released before it has settled, and one output then pulses before the outputs settle.

The macro has no feedback amplifier and no self-biased block. Its start-up is the enable row below, and no stability figure applies. It has no synthesisable logic either, because the enable decoding, the release logic and the isolation are transistors inside the core and are judged by its testbenches.

![Hysteresis loops at the three corners](plot_hysteresis.png)

## Pins

| Pin | Direction | Description |
|---|---|---|
| PAD | input | bond-pad node, 0 to VDD, must be driven |
| REF | input | hysteresis centre, VDD/2 for every figure here |
| EN | input | high enables, low powers the stage down and holds both outputs low. After EN falls, the outputs go low only once CLAMP has pulled them down, which takes microseconds at ss_cold. |
| OUTP | output | high above the upper switching point |
| OUTN | output | complement of OUTP |
| VDD | supply | always-on supply |
| VSS | ground | also taps the substrate |

## Operating conditions

| Condition | Value |
|---|---|
| Supply VDD | 0.38 to 0.45 V |
| Temperature | 0 to 70 C |
| Process corners signed off | tt (0.40 V, 27 C), ss_cold (ss, 0.38 V, 0 C), ff_hot (ff, 0.45 V, 70 C) |
| PAD source | 10 kohm with 100 ns edges in every testbench |
| REF source | VDD/2 through 100 kohm |
| EN source | 10 kohm with 100 ns edges |
| Output load | 10 fF each |

## Figures

Every figure comes from the whole sign-off run, `signoff run signoff/houpad.toml`, which ends in SIGNOFF PASS. The core is simulated from its extracted layout (Magic, capacitance only) and the ESD network from its schematic, so the sign-off report words these rows "on the schematic". The model rows compare the Verilog-A model with the extracted core. Margin is the limit over the worst figure for a maximum, and the worst figure over the limit for a minimum.

| Row | Limit | Worst | Where | Margin | From |
|---|---|---|---|---|---|
| Function, typical | 0 errors | 0 | tt | met | extracted core |
| Function, every corner | 0 errors | 0 | every corner | met | extracted core |
| Hysteresis width, every supply and temperature | 50 to 250 mV | 56.4 to 239.4 mV | ff_hot 0.38 V 70 C, tt 0.45 V 0 C | 6.4 and 10.6 mV | extracted core |
| Mismatch yield, 100 samples | at least 0.99 | 1 | ss_cold | 1.01x | extracted core |
| Offset sigma, 100 samples | at most 15 mV | 5.19 mV | tt | 2.89x | extracted core |
| Propagation delay | at most 2 us | 1.44 us | ss_cold | 1.39x | extracted core |
| Enable time | at most 5 us | 3.17 us | ss_cold | 1.58x | extracted core |
| Active power | at most 40 nW | 17.8 nW | tt | 2.24x | extracted core |
| Power-down current | at most 5 nA | 3.78 nA | ff_hot | 1.32x | extracted core |
| Outputs while disabled | at most 10 % of VDD | 0.000026 % | ff_hot | large | extracted core |
| Model, upper switching point | at most 10 mV | 1.54 mV | ff_hot | 6.5x | model against extracted core |
| Model, lower switching point | at most 10 mV | 6.09 mV | ff_hot | 1.64x | model against extracted core |
| Centre tracking, REF 0.15 to 0.25 V (stretch) | at most 20 mV | 25.0 mV | tt | missed | extracted core |

The project adds its own rows to the same run. They are all met.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Glitches on enable, pad at either rail, every corner | 0 | 0 | every corner |
| Enable time over 20 mismatch samples | at most 5 us | 3.42 us | ss_cold |
| Outputs hold when the pad returns to mid-supply | 0 errors | 0 | every corner |
| Both latch states kept, 20 samples at 0.38 V, 70 C | every sample | 20 of 20 | ss_cold and ff_hot |
| Function at ff, 0.38 V, 70 C | 0 errors | 0 | ff_hot |
| Hold at ff, 0.38 V, 70 C | 0 errors | 0 | ff_hot |
| Delay over 20 mismatch samples | at most 2 us | 1.58 us | ss_cold |

The model errors at each corner are 0.64 and 0.45 mV at tt, 1.34 and 0.42 mV at ss_cold, and 1.54 and 6.09 mV at ff_hot (upper and lower switching point). The centre-tracking row is a stretch goal and gates nothing. The width over supply and temperature is plotted below, from the same testbench run through `make plots`.

![Hysteresis width over supply and temperature](plot_width.png)

At ss_cold the switching points depend on how fast the pad moves. On a ramp 100 times slower than the testbench's 0.4 mV/us they move inward and the window narrows by about a fifth, because XP follows slowly. At ff_hot they move by under 0.5 mV (extracted core), and at tt by about 1 mV (the schematic Schmitt trigger alone).

![Delay and enable at ss_cold](plot_delay_enable.png)

At the PDK's skewed process files (sf and fs), which are outside the signed-off corners, the window does not stay centred on VDD/2 and the latch loses its hysteresis. This case is recorded in the note on the crossings and stays open.

## Integration

The figures in this section come from `make char-integration` (extracted core, ESD schematic, no mismatch), except where a sign-off row is named.

| Quantity | tt | ss_cold | ff_hot |
|---|---|---|---|
| PAD input current, pad at 0 / at VDD (pA) | -0.83 / 1.02 | -0.76 / 0.77 | -8.97 / 17.9 |
| REF input current (pA) | below 0.01 | below 0.2 | below 0.01 |
| Kick on REF from a 100 kohm source (mV) | 1.49 | 1.47 | 7.62 |
| Kick on REF from a 1 Mohm source (mV) | 11.1 | 11.7 | 32.6 |
| Active supply current, worse pad state (nA) | 44.6 | 0.75 | 1675 |
| Power-down current (nA, sign-off row at ff_hot) | | | 3.78 |

REF drives only gates, but every pad edge kicks it through the gate capacitance of the reference inverter. A REF source of 100 kohm or less keeps the kick under 8 mV at every corner, and it settles within 1 mV in about 170 ns.

The active current rises from 45 nA at tt to 1.7 uA at ff_hot (754 nW), because REF holds the reference inverter at its switching point. The specification sets active power at tt only, so the ff_hot figure is given for the supply budget and is not judged. The MOSFET models leave out the vertical PNP under each p+ diffusion of the n-wells tied to VSS. Bounded with the kit's PNP, it adds at most 4.1 nA at ff_hot and 0.01 nA at tt while enabled, and nothing in power-down.

The ESD network has 10 x 10 um primary diodes (sky130_fd_pr__diode_pw2nd_05v5 to VSS and sky130_fd_pr__diode_pd2nw_05v5 to VDD), a 10-square res_high_po series resistor of about 4.4 kohm at tt, and 2 x 2 um secondary diodes at PADI. The primary diodes take a zap from the pad to either rail, and the secondary diodes carry only what the resistor lets through. If a primary diode holds the pad about 1 V beyond a rail during a zap, the resistor passes about 0.2 mA, and that is the current the secondary diodes are sized for. This is a hand estimate. No zap was simulated, because the diodes are simulated without series resistance to get their leakage right (about 16 pA at ff_hot), and the pad ring's ESD rules must confirm the primary size. With the pad driven 0.5 V beyond a rail in DC, the secondary clamp carries at most 0.53 uA (ff_hot, below VSS). The macro has no supply clamp, so the pad ring's own clamp must carry a zap from VDD to VSS.

## Layout

![HOUPAD core layout](houpad_core_layout.png)

The core is drawn by layout/houpad_core.tcl in Magic from the kit's device generators. It is 55.6 by 55.1 um, 3063 um2 (houpad_core.area_um2 in `signoff run signoff/houpad_core.toml`, which ends in SIGNOFF PASS with no DRC violation in Magic or KLayout and an LVS match in Netgen). The input and reference inverters and the two feedback pairs are cross-quads with dummies at the row ends, so the XN and XP sides match. The ports are labelled on metal in the top cell, PADI, REF, EN, OUTP and OUTN on metal 3 and VDD and VSS on metal 4.

## Model

model/houpad_schmitt.va is a continuous Verilog-A model of the Schmitt trigger, compiled with OpenVAF by `make model`. Every device is the EKV interpolation, whose weak-inversion limit is the subthreshold law of Bastan, Fazel, Nejati and Amiri ("0.4-V Ultra-low-voltage Pseudo-differential CMOS Schmitt Trigger Based on Digital Inverter", section 3). At each corner model/fit.py sweeps every device size of the schematic through the kit's models, fits its specific current, threshold, slope factor and barrier lowering, runs the model's loop fed through the schematic's header, and compares it with the extracted core. `make char-record` uses the model for the records too long for the sign-off run, and the note on the model record gives them in full. With REF moved from 0.15 to 0.25 V the centre of the window follows only about half to two thirds of each step, so at REF = 0.15 V it sits 28 mV above REF at tt, and the model agrees with the extracted core there within 1.1 mV on either switching point. On a triangle through the window, 10,000 crossings at each corner with noise at the pad of 78 to 861 uV rms, the model shows no false toggle. The noise figure is an estimate from a .noise run of the extracted core over 1 Hz to 1 MHz, because ngspice devices make no noise in a transient, and the window is over a hundred times wider than it.
