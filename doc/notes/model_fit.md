# Model against the core: cold corner and ff_hot lower point

The first model missed both switching points at ss_cold by 20 to 40 mV and the lower point at ff_hot by 14 mV, while tt agreed within 2 mV (`signoff sim signoff/houpad.toml model --corner ss_cold`, extracted core).

Three causes were found, one at a time, in scratch runs that compared the model with the schematic Schmitt trigger alone on a pad ramp 100 times slower than the testbench's.

- The model's deck had no temperature line, so Verilog-A's thermal voltage was taken at 27 C at every corner. The deck now includes the corner's header, which sets it.
- The device sweeps bottom out on the simulator's gmin across the drain junction (1 pS), which at 0 C is within a decade of the off current and bent the fitted slope. The fit now carries a drain conductance beside the channel and leaves it out of the model, and samples the drain from 5 mV, because a latched node sits a few mV off its rail.
- At ff_hot the header drops 16 mV at idle and about 17 mV more while the latch flips, which lifts the core's lower point by 8 mV over a stiff VDDG. The model is now fed through the schematic's header with the rest of the VDDG load as a constant sink. Its lower point is the most sensitive figure (10 % on the input PMOS or the XN feedback NMOS moves it 8 mV), so the fit weights the top decade of each curve five times the bottom one.

These runs also showed that at ss_cold the switching points move inward on a slower pad ramp, because XP follows slowly. The model bench uses the testbench's ramp, so the model must get the node capacitances roughly right as well.

The errors are now 0.6 and 0.5 mV at tt, 1.3 and 0.4 mV at ss_cold, and 1.5 and 6.1 mV at ff_hot (upper and lower).
