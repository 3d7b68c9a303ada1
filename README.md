# HOUPAD

HOUPAD is a hard input-pad macro for SKY130 implantable chips. It brings a 0.4 V wake or data line from a bond pad into the always-on domain. The pad passes through a dual-diode ESD network with a poly series resistor, then into a fully differential Schmitt trigger built only from CMOS inverters, whose hysteresis is centred on the REF pin. Both output polarities leave the macro through NOR gates that hold them low while the stage is powered down by its PMOS header. It runs from 0.38 to 0.45 V over 0 to 70 C. The datasheet, doc/datasheet.md, gives the figures and what an integrator must provide.

The Schmitt trigger follows the pseudo-differential inverter circuit of Bastan, Fazel, Nejati and Amiri ("0.4-V Ultra-low-voltage Pseudo-differential CMOS Schmitt Trigger Based on Digital Inverter", sections 2 and 3). An input inverter drives XN from the pad and a reference inverter drives XP from REF, and a cross-coupled inverter pair across XN and XP adds the positive feedback. Both outputs are taken from XN, because XP moves slowly at the slow corner. The reference inverter and the feedback into XP are copies of the input inverter and the feedback into XN, so the two sides drift together and the centre of the window stays within about 22 mV of REF (from -21.6 to +18.7 mV) at every corner, supply and temperature point of the hysteresis testbench in the whole sign-off run on the extracted core. At ss_cold XP latches several microseconds after the outputs have switched, which raises the lower switching point for that time (see the note on XP settling).

HOUPAD has no synthesisable logic, because the enable decoding, the release logic and the isolation are transistors inside the core and are judged by its testbenches.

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

READY (left out of the diagram) watches XN, DN and DP and releases CLAMP once VDDG is up and the three show a valid state. It is a NOR with LOWG, a VDDG level detector fed from VDD, so it is held low in power-down and at the start of every enable. While the outputs are clamped it also presets XN from PADI, so with the pad at a rail the latch powers up in the pad's state. The header, the driver, NOR and release NMOS, and the pull-ups of the driver, NOR, VALID and READY sit in wells that are forward biased only while the stage is enabled.

| Block | File | Role |
|---|---|---|
| houpad_esd | netlist/houpad_esd.spice | primary diodes to VDD and VSS, res_high_po series resistor, secondary diodes at PADI |
| houpad_schmitt | netlist/houpad_schmitt.spice | input and reference inverters, cross-coupled pair, PMOS gate capacitor on XP |
| houpad_driver | netlist/houpad_driver.spice | DN = not XN, DP = XN, NMOS in a p-well tied to VDDG for forward body bias while enabled |
| houpad_ready | netlist/houpad_ready.spice | READY, held low by LOWG until VDDG is up and released once XN, DN and DP show a valid level, and the XN preset from PADI while the outputs are clamped |
| houpad_header | netlist/houpad_header.spice | PMOS power-down header, VDD to VDDG, in an n-well tied to ENB so that it is forward biased only while enabled |
| houpad_iso | netlist/houpad_iso.spice | ENB, CLAMP and the two isolating NOR gates |
| houpad_core | netlist/houpad_core.spice | every block but the ESD, drawn in layout/houpad_core.tcl |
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

## Layout

![HOUPAD core layout](doc/houpad_core_layout.png)

The core is drawn by one Magic Tcl script, layout/houpad_core.tcl, which places the kit's LVT device generators and draws every wire as a rectangle. It is 55.6 by 55.1 um, and signoff gives its area (houpad_core.area_um2) as 3063 um2 in `signoff run signoff/houpad_core.toml`. The Schmitt trigger sits at the lower left, the driver and the isolating NORs at the lower right, and the release logic and the header along the top. Metal 4 straps carry VDD and VSS, and the ports (PADI, REF, EN, OUTP, OUTN on metal 3, VDD and VSS on metal 4) are labelled in the top cell. The same run finds no violation in Magic's DRC or in the kit's KLayout deck, matches the extracted core to netlist/houpad_core.spice in Netgen, runs the function testbench on the extracted core at every corner (core_function), and catches the planted layout fault, a via that is left out of the XN route to the driver.

The centre offset is the difference of the XN and XP sides, so the input and reference PMOS share one row in a cross-quad, the two feedback pairs are cross-quads over two rows, and every row ends in a dummy. Both sides have the same orientation and wiring. The driver, NOR and CHECK NMOS sit in deep-n-well p-wells tied to VDDG, the header in its own n-well tied to ENB, and the driver, NOR, VALID and READY pull-ups in n-wells tied to VSS. Each of these wells has a guard ring, and the ENB well keeps 4.5 um from the deep n-well. The extracted netlist puts the driver, NOR and CHECK bodies on VDDG, the header body on ENB and 14 PMOS bodies on VSS.

Extracted wiring adds 26.0 fF on XN, 22.3 fF on XP, 15.0 fF on DN and 13.9 fF on DP (signoff's extraction of the core, summed per net). This made the drawn core slower than the schematic, and the XP gate capacitor and forward body bias on the driver and release pull-ups were added with the layout to win the delay and the enable time back (see the notes on the drawn core's delay and enable time).

## Model

model/houpad_schmitt.va is a continuous Verilog-A model of the Schmitt trigger for records too long for transistors. Every device of the four inverters, and the preset switch of the release logic that also hangs on XN, is the EKV interpolation with a drain-induced barrier lowering term. Its weak-inversion limit is the subthreshold law of the reference paper (section 3, equations 16 and 17), and the switching points that follow from it are written out at the top of the file. It has node capacitances and no event functions, and `make model` compiles it with OpenVAF into build/model/.

The model bench is one command, model/fit.py, that signoff runs at each corner. It sweeps every device size of the Schmitt netlist in DC through the kit's models at the corner, fits each one's specific current, threshold, slope factor and barrier lowering, and runs the model's hysteresis loop fed from VDD through the schematic's header. It then runs the extracted core with the same pad ramp and REF and prints both switching-point errors. The switching points are never an input to the fit. The note on the model fit tells how the first misses at ss_cold and ff_hot were traced, and the note on the model record gives the centre against REF and the false-toggle count with noise.

## Results

The figures below come from the whole sign-off run (`signoff run signoff/houpad.toml`, as CI runs it). The core is simulated from its extracted layout (Magic, capacitance only) and the ESD from its schematic. signoff words every row as "met on the schematic" because the ESD has no layout. The schematic column is the same circuit from its netlists alone, with no wire load, run with `signoff run signoff/houpad.toml --only spec` on a copy of the configuration without the core's layout key. Margin is limit over worst figure for a maximum and worst figure over limit for a minimum. The mismatch rows give the worst of their samples (default seed), and ref_hold counts the samples at 0.38 V and 70 C that keep both latch states. The rows after powerdown_outputs_low are the project's own. The two ending in low_hot run at ff, 0.38 V, 70 C, and the two ending in mismatch run 20 samples at ss_cold.

| Row | Limit | Worst, extracted core | Where | Margin | Worst, schematic | Margin |
|---|---|---|---|---|---|---|
| function_typ | max 0 | 0 | tt | met | 0 | met |
| function | max 0 | 0 | every corner | met | 0 | met |
| hysteresis_width | 50 to 250 mV | 56.4 to 239.4 | ff_hot 0.38 V 70 C, tt 0.45 V 0 C | 6.4 and 10.6 mV | 56.1 to 238.3 | 6.1 and 11.7 mV |
| mismatch_yield | min 0.99 | 1 | ss_cold, 100 samples | 1.01x | 1 | 1.01x |
| offset_sigma | max 15 mV | 5.19 | tt, 100 samples | 2.89x | 4.77 | 3.14x |
| delay | max 2 us | 1.44 | ss_cold | 1.39x | 0.98 | 2.04x |
| enable_time | max 5 us | 3.17 | ss_cold | 1.58x | 1.62 | 3.08x |
| active_power | max 40 nW | 17.8 | tt | 2.24x | 17.9 | 2.23x |
| powerdown_current | max 5 nA | 3.78 | ff_hot | 1.32x | 3.76 | 1.33x |
| powerdown_outputs_low | max 10 % | 0.000026 | ff_hot | 3.8e5x | 0.000026 | 3.8e5x |
| enable_glitches | max 0 | 0 | every corner | met | 0 | met |
| inband_hold | max 0 | 0 | every corner | met | 0 | met |
| ref_hold | min 1 every sample | 20 of 20 | ss_cold and ff_hot | met | 20 of 20 | met |
| function_low_hot | max 0 | 0 | ff 0.38 V 70 C | met | 0 | met |
| inband_low_hot | max 0 | 0 | ff 0.38 V 70 C | met | 0 | met |
| enable_mismatch | max 5 us | 3.42 | ss_cold sample 9 | 1.46x | 1.75 | 2.85x |
| delay_mismatch | max 2 us | 1.58 | ss_cold sample 5 | 1.27x | 1.10 | 1.81x |
| model_utp | max 10 mV | 1.54 | ff_hot | 6.5x | | |
| model_ltp | max 10 mV | 6.09 | ff_hot | 1.64x | | |
| centre_tracking | max 20 mV (stretch) | 25.0 | tt | missed | 24.6 | missed |

Hysteresis widths span the nine supply and temperature points of each corner. On the extracted core they run from 97.5 to 239.4 mV at tt, 120.8 to 236.7 mV at ss_cold and 56.4 to 221.0 mV at ff_hot. centre_tracking is a stretch row and gates nothing. The model rows compare the model with the extracted core and have no schematic column. Their errors are 0.64 and 0.45 mV at tt, 1.34 and 0.42 mV at ss_cold, and 1.54 and 6.09 mV at ff_hot (upper and lower). The whole run ends in SIGNOFF PASS, and both planted faults are caught: the driver fed from XP in the layout (function_typ, 16 errors) and a feedback finger left out of the schematic (model_ltp, 10.2 to 14.4 mV). The crossings outside the three sign-off corners are recorded in the note on the crossings, on the extracted core. Every crossing of slow and fast process passes, but at the PDK's skewed process files (sf and fs) the Schmitt trigger loses its hysteresis, which is listed in signoff/pending.

## Building and testing

The project needs ngspice, Magic, Netgen, KLayout (with its Python module for the picture), OpenVAF, Python 3 with pytest, numpy, scipy and matplotlib (requirements.txt), the sky130A PDK under `PDK_ROOT`, and `signoff`, the sign-off command installed on the design machines. Only a run whose last line reads SIGNOFF PASS is signed off.

```
make          # runs every sign-off configuration and prints the results table
make test     # what CI runs: pytest, then signoff run on each configuration, then signoff/pending
make layout   # draws the core in batch Magic into build/layout/houpad_core.gds
make picture  # redraws doc/houpad_core_layout.png from that GDS through KLayout
make model    # compiles the Verilog-A model into build/model/houpad_schmitt.osdi
make plots    # redraws the datasheet plots doc/plot_*.png from signoff sim runs (needs build/venv)
```

`make char-schmitt` and `make char-header` repeat the two characterisation runs behind the Schmitt trigger and header sizes, and `make char-crossings` runs the testbenches at the crossings of process, supply, temperature and passives outside the three sign-off corners (char/crossings.toml), with the skewed process files. `make char-integration` gives the figures that an integrator needs (pin currents, the kick on REF, supply current at ff_hot, the ESD currents) from char/integration.toml, and `make char-record` runs the long record with the Verilog-A model (centre against REF, pad noise and false toggles). They are not part of CI, and their results are recorded in doc/notes/.

Figures that do not meet the specification yet, and parts that are not built yet, are listed in signoff/pending with their reason and best figure. CI prints that list after every run.

## Files

| Directory | Contents |
|---|---|
| netlist/ | hand-written SPICE subcircuits, one block a file |
| bench/ | ngspice testbenches, one per group of rows |
| layout/ | the core's Magic Tcl script and the picture's generator |
| model/ | the Verilog-A model and its fit and comparison bench |
| signoff/ | sign-off configuration, locked limits and the pending list |
| char/ | characterisation decks and their make targets |
| tests/ | pytest cases, with their inputs in tests/cases/ and planted faults in tests/faults/ |
| doc/ | design review table, layout picture and short notes on each design failure |
