# Enable glitches from the NOR pull-down fingers

The first cut of the eight-finger NOR pull-downs gave every finger its own drain (ad = 0.122, pd = 1.42). The enable testbench then counted glitches = 1 at tt and 2 at ss_cold. While VDDG ramps up, the drain junctions to the p-well on VDDG couple the step into the clamped outputs, and their perimeter had doubled against the single 2.5/0.35 device. Both outputs reached 42 to 45 mV at ss_cold, above the 38 mV (10 % of VDD) at which the testbench counts a pulse.

Every finger row in the driver and the NOR pull-downs is now drawn interdigitated, so inner drains and sources are shared by two fingers and given half the area and perimeter. The peak on the clamped output at ss_cold is then 33 mV, the same as with the previous netlists, and glitches = 0 at every corner. With the present READY, the peak is 21.5 mV at ss_cold, 26.9 mV at tt and 24.6 mV at ff_hot (thresholds 38, 40 and 45 mV).

Runs: `signoff sim signoff/houpad.toml enable --corner tt,ss_cold,ff_hot -j 2` (schematic), peaks from scratch copies of the decks with the peak of the output that must stay low printed.
