# False toggles and counts in the testbenches

The hysteresis, inband and enable testbenches count output edges, and the function testbench flags any instant with both outputs above VDD/2. Two testbench faults failed good samples.

At ff_hot an output edge takes about 5 ns, against steps of 20 ns (function, inband) or 1 us (hysteresis). The default chgtol of ngspice (1e-14 C) exceeds the whole charge on the output nodes, so the truncation check never cut a step across an edge, and the point after it was no state of the circuit. In sample 19 of the ff, 0.38 V, 70 C hysteresis run OUTN rang between 0.15 and 0.39 V and counted two rises, and a function run at ff_hot flagged both outputs high at 0.238 and 0.224 V where a 2 ns step showed at most 95 mV on the lower one. Every testbench that judges an edge now sets `.option chgtol=1e-17` (1.5 s of CPU a hysteresis run instead of 1.2 s).

Counts were taken as the mean of a 0/1 vector times its length, which for a length of 49 gives 0.9999999999999999 for one edge, so a test for exactly one failed. Every count is now rounded with floor(x + 0.5).

The pytest cases run the hysteresis testbench on stand-ins in tests/cases/ that switch cleanly, chatter or overlap at known pad levels.
