# Hysteresis testbench gave no width from a DC sweep

The first hysteresis testbench swept the pad source with two DC analyses, 0 to VDD and back in 0.5 mV steps. On a Schmitt trigger with about 160 mV of width in a slow transient ramp, both sweeps crossed at the same pad level, and at some points the up sweep switched below the down sweep (width_mv = -124 at tt).

A DC sweep has no dynamics, so the latch keeps its state only while each Newton solve starts close to it. The log showed dynamic gmin stepping at the start of the down sweep, which settles the latch wherever the stepping lands.

The testbench now ramps the pad in a transient run, 0 to VDD in 1 ms and back (0.4 mV/us). An output delay of about 1 us at ss_cold then moves a switching point by under 0.5 mV, inside the 1 mV the testbench must resolve.
