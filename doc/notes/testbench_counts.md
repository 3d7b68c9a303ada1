# False toggles and counts in the testbenches

The hysteresis, inband and enable testbenches count output edges, and the function testbench flags any instant at which both outputs are above VDD/2. Two faults in the testbenches made a good sample fail.

## Long steps across a fast edge

At ff_hot an output edge takes about 5 ns, while the testbenches allow steps of 20 ns (function, inband) or 1 us (hysteresis). The default charge tolerance of ngspice (chgtol, 1e-14 C) is larger than the whole charge on the output nodes, so the truncation error check never shortened a step across an edge. The points at the end of such steps are not states of the circuit. In mismatch sample 19 of the ff, 0.38 V, 70 C hysteresis run, OUTN rang between 0.15 V and 0.39 V over a few steps after its rise and was counted as rising twice. Every testbench that judges an edge now sets `.option chgtol=1e-17`, which makes the same sample pass with one edge each way and costs the hysteresis testbench 1.5 s of CPU instead of 1.2 s.

## Counts that are not whole numbers

An edge count was taken as the mean of a 0/1 vector times its length. For some lengths this lands just off the whole number (for a length of 49, one edge gives 0.9999999999999999), so a test for exactly one edge failed and printed a count of 1. With a 20 ns maximum step the same sample printed one edge each way on each output and still gave correct = 0. Every count is now rounded with floor(x + 0.5).

The pytest cases on the hysteresis testbench run it on stand-ins in tests/cases/ whose outputs switch at known pad levels, once cleanly, once with a chatter and once with the outputs overlapping.
