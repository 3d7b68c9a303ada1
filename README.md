# HOUPAD

HOUPAD is a hard input-pad macro for SKY130 implantable chips. It brings a 0.4 V wake or data line from a bond pad into the always-on domain. The pad passes through a dual-diode ESD network with a poly series resistor, then into a fully differential Schmitt trigger built only from CMOS inverters, whose hysteresis is centred on the REF pin. Both output polarities leave the macro through NOR gates that hold them low while the stage is powered down by its PMOS header. It runs from 0.38 to 0.45 V over 0 to 70 C.

The Schmitt trigger follows the pseudo-differential inverter circuit of Bastan, Fazel, Nejati and Amiri ("0.4-V Ultra-low-voltage Pseudo-differential CMOS Schmitt Trigger Based on Digital Inverter", sections 2 and 3). An input inverter drives XN from the pad and a reference inverter drives XP from REF, and a cross-coupled inverter pair across XN and XP adds the positive feedback. Both outputs are taken from XN, because XP moves slowly at the slow corner. The reference inverter and the feedback into XP are copies of the input inverter and the feedback into XN, so the two sides drift together and the centre of the window stays within about 20 mV of REF (from -20.2 to +18.6 mV) at every corner, supply and temperature point of the hysteresis testbench (`signoff sim signoff/houpad.toml hysteresis --corner tt,ss_cold,ff_hot --samples 0 --at vdd=0.38,0.40,0.45 --at temp=0,27,70`, schematic). At ss_cold XP latches several microseconds after the outputs have switched, which raises the lower switching point for that time (see the note on XP settling).

## Block diagram

```
         VDD (always-on)
          |                       +--------+
          |                       | header |<------------- ENB
          |                       +---+----+
          |                           | VDDG (gated)
 PAD  +---+---+ PADI  +---------------+---+  XN   +--------+ DN  +-------+
 -----|  ESD  |------>| input inverter    |------>| driver |---->|  NOR  |---> OUTN
      +-------+       |   cross-coupled   |       |        |---->|  iso  |---> OUTP
 REF ---------------->| reference inverter|       +--------+ DP  +---+---+
                      +-------------------+                          |
                        XP closes the latch            CLAMP = NAND(EN, READY)
 EN ----------------------------------------------------------------+
```

READY (not drawn) watches XN, DN and DP and releases CLAMP once VDDG is up and the three show a valid state. It is a NOR with LOWG, a VDDG level detector fed from VDD, so it is held low in power-down and at the start of every enable. While the outputs are clamped it also presets XN from PADI, so the latch powers up in the pad's state. The header, the driver and release NMOS and the NOR pull-ups sit in wells that are forward biased only while the stage is enabled.

| Block | File | Role |
|---|---|---|
| houpad_esd | netlist/houpad_esd.spice | primary diodes to VDD and VSS, res_high_po series resistor, secondary diodes at PADI |
| houpad_schmitt | netlist/houpad_schmitt.spice | input and reference inverters, cross-coupled pair |
| houpad_driver | netlist/houpad_driver.spice | DN = not XN, DP = XN, NMOS in a p-well tied to VDDG for forward body bias while enabled |
| houpad_ready | netlist/houpad_ready.spice | READY, held low by LOWG until VDDG is up and released once XN, DN and DP show a valid level, and the XN preset from PADI while the outputs are clamped |
| houpad_header | netlist/houpad_header.spice | PMOS power-down header, VDD to VDDG, in an n-well tied to ENB so that it is forward biased only while enabled |
| houpad_iso | netlist/houpad_iso.spice | ENB, CLAMP and the two isolating NOR gates |
| houpad_core | netlist/houpad_core.spice | every block but the ESD, the part that will be drawn |
| houpad | netlist/houpad.spice | ESD and core, the top level that every testbench instantiates |

| Pin | Direction | Description |
|---|---|---|
| PAD | input | bond-pad node, 0 to VDD, must be driven |
| REF | input | hysteresis centre, VDD/2 for every binding figure |
| EN | input | high enables, low powers the stage down and holds both outputs low |
| OUTP | output | high above the upper switching point |
| OUTN | output | complement of OUTP |
| VDD | supply | 0.38 to 0.45 V |
| VSS | ground | also taps the substrate |

## Results

The figures below come from the whole sign-off run (`signoff run signoff/houpad.toml`, as CI runs it) on the schematic netlists, with estimated wire loads on the core and no extracted layout yet. A row that the specification sets at one corner has a figure at that corner only. Hysteresis widths span the nine supply and temperature points of each corner, the mismatch rows give the worst of their samples (default seed), and ref_hold counts the samples (at 0.38 V and 70 C) that keep both latch states. The rows after powerdown_outputs_low are the project's own. The two ending in low_hot run at ff, 0.38 V, 70 C, and the two ending in mismatch run 20 samples at ss_cold.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| function_typ | max 0 | 0 |  |  | met |
| function | max 0 | 0 | 0 | 0 | met |
| hysteresis_width | 50 to 250 mV | 98.3 to 239 | 121 to 232 | 59.4 to 223 | met |
| mismatch_yield | min 0.99 |  | 1 |  | met |
| offset_sigma | max 15 mV | 6.64 |  |  | met |
| delay | max 2 us |  | 1.32 |  | met |
| enable_time | max 5 us |  | 2.81 |  | met |
| active_power | max 40 nW | 9.15 |  |  | met |
| powerdown_current | max 5 nA |  |  | 3.76 | met |
| powerdown_outputs_low | max 10 % |  |  | 0.000026 | met |
| enable_glitches | max 0 | 0 | 0 | 0 | met |
| inband_hold | max 0 | 0 | 0 | 0 | met |
| ref_hold | min 1 every sample |  | 20 of 20 | 20 of 20 | met |
| function_low_hot | max 0 |  |  | 0 | met |
| inband_low_hot | max 0 |  |  | 0 | met |
| enable_mismatch | max 5 us |  | 3.30 |  | met |
| delay_mismatch | max 2 us |  | 1.69 |  | met |
| centre_tracking | max 20 (stretch) mV | 25.1 |  |  | missed (stretch) |

centre_tracking is a stretch row and gates nothing. The model rows (model_utp, model_ltp) have no testbench yet and stand in signoff/pending with the parts that are not built. The crossings outside the three sign-off corners are recorded in the note on the crossings. Every crossing of slow and fast process passes, but at the PDK's skewed process files (sf and fs) the Schmitt trigger loses its hysteresis, which is listed in signoff/pending.

## Building and testing

The project needs ngspice, Python 3 with pytest, the sky130A PDK under `PDK_ROOT`, and `signoff`, the sign-off command installed on the design machines. Only a run whose last line reads SIGNOFF PASS is signed off.

```
make          # runs every sign-off configuration and prints the results table
make test     # what CI runs: pytest, then signoff run on each configuration, then signoff/pending
```

`make char-schmitt` and `make char-header` repeat the two characterisation runs behind the Schmitt trigger and header sizes, and `make char-crossings` runs the testbenches at the crossings of process, supply, temperature and passives outside the three sign-off corners (char/crossings.toml), with the skewed process files. They are not part of CI, and their results are recorded in doc/notes/.

Figures that do not meet the specification yet, and parts that are not built yet, are listed in signoff/pending with their reason and best figure. CI prints that list after every run.

## Files

| Directory | Contents |
|---|---|
| netlist/ | hand-written SPICE subcircuits, one block a file |
| bench/ | ngspice testbenches, one per group of rows |
| signoff/ | sign-off configuration, locked limits and the pending list |
| char/ | characterisation decks and their make targets |
| tests/ | pytest cases, with their inputs in tests/cases/ and planted faults in tests/faults/ |
| doc/ | design review table and short notes on each design failure |
