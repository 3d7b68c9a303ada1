# Integration figures

These are the figures that a chip integrator needs beyond the specification's rows. `make char-integration` runs `signoff sim char/integration.toml inputs kick supply esd pnp --corner C --samples 0 -j 2` at tt, ss_cold and ff_hot, each at its own supply and temperature (about 6 minutes on two cores). The testbenches are char/integration_*.spice. Every figure comes from the extracted core (Magic, capacitance only) with the ESD network as a schematic, without mismatch.

| Figure | tt, 0.40 V, 27 C | ss_cold, 0.38 V, 0 C | ff_hot, 0.45 V, 70 C |
|---|---|---|---|
| PAD current, pad at 0, enabled / disabled (pA) | -0.83 / -0.79 | -0.76 / -1.42 | -8.97 / -8.97 |
| PAD current, pad at VDD, enabled / disabled (pA) | 1.02 / 1.02 | 0.77 / 0.77 | 17.9 / 17.9 |
| PAD current, pad at VDD/2, enabled / disabled (pA) | 0.20 / 0.20 | 0.008 / 0.008 | 8.86 / 8.86 |
| REF current, every state (pA) | below 0.01 | below 0.2 | below 0.01 |
| REF kick, 100 kohm source (mV) | 1.49 | 1.47 | 7.62 |
| REF back within 1 mV, 100 kohm (ns) | 105 | 107 | 165 |
| REF kick, 1 Mohm source (mV) | 11.1 | 11.7 | 32.6 |
| REF back within 1 mV, 1 Mohm (ns) | 884 | 233 | 421 |
| Active supply current, worse pad state (nA) | 44.6 | 0.75 | 1675 |
| Active power, worse pad state (nW) | 17.8 | 0.29 | 754 |
| Secondary clamp, PAD at VDD + 0.5 V / VSS - 0.5 V (uA) | 0.006 / 0.034 | 0.0003 / 0.005 | 0.31 / 0.53 |
| Series resistor, same (uA) | 0.006 / 0.034 | 0.0002 / 0.005 | 0.31 / 0.53 |
| PNP of the VSS-tied n-wells, bound (nA) | 0.010 | 0.0001 | 4.1 |
| Whole pad, same (uA) | 0.038 / 0.70 | 0.002 / 0.11 | 1.96 / 8.10 |

Currents are positive into the pin. The pad currents are the leakage of the four clamp diodes, since REF and PADI drive gates only. We take each state's current over its last 20 us, after 100 us enabled or 400 us disabled, because XP takes some 60 us to settle at ss_cold and REF carries its displacement current meanwhile. The kick is the largest excursion of REF from its level before a rail-to-rail pad step with a 100 ns edge, the worse of the two edges. With 1 Mohm it grows to 33 mV at ff_hot, so a shared REF should be fed from 100 kohm or less.

The PNP row bounds the vertical PNP that each p+ diffusion of the 14 PMOS in the VSS-tied n-wells forms with the substrate, which the MOSFET models leave out. It uses the kit's 3.4 x 3.4 um PNP with its emitter at VDD, scaled to the 5.6 um2 of p+ in the extracted core, and flows only while enabled. At ff_hot it adds at most 0.25 % to the active current.

The active current rises more than 2000 times from ss_cold to ff_hot, because REF biases one inverter pair at mid-supply. The active-power row is judged at tt only.

The ESD figures are DC, with PAD held by an ideal source. At 0.5 V beyond a rail the resistor drops under 3 mV, so PADI follows PAD and the core's gates see the full overdrive. The resistor current is taken as the pad current less the primary clamps, good to a few tens of pA. The network limits no current at these levels. It is sized for the primary clamps to take a zap from the pad to either rail, with the secondary clamps carrying only what the resistor lets through. The macro has no supply clamp, so the pad ring's own clamp must carry a zap from VDD to VSS. No zap (HBM or CDM) was simulated, and mismatch and the crossings outside the three corners were not run.
