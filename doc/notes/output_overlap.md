# Output break before make

DN switches one inverter delay ahead of DP. With plain two-input NOR gates, a falling pad would let OUTN rise while OUTP is still high, and a rising pad would do the same to OUTP after DN has already pulled OUTN down. So each NOR takes the other output as a third input, in the pull-up stack and as a pull-down. An output can then rise only once the other has fallen. The two-input version was not simulated.

The device of the pull-up stack that the other output drives (xpp3, xpn3) is kept at 0.42/0.35 um, while the CLAMP and D devices above it are 2/0.35 um. The narrow device sets the level the other output must reach before the rise can start. The cross-coupled pull-downs (xnp3, xnn3) are 1/0.35 um in the substrate.

The figure of merit is the largest value of the lower of the two outputs over the pad edges (the overlap). It was measured in a scratch copy of the delay testbench with a 2 ns step limit, schematic.

| Corner | Overlap, pad rising | Overlap, pad falling |
|---|---|---|
| tt | 43 mV | 49 mV |
| ss_cold | 12 mV | 16 mV |
| ff_hot | 61 mV | 79 mV |

With 2/0.35 um devices on the other output as well, the worst ff_hot overlap was 90 mV.

## Function testbench at ff_hot

The function testbench counts a sample with both outputs above VDD/2 as an error. It runs with a 20 ns step limit, and at ff_hot the whole output edge takes about 5 ns. A step that ends at 40.0992 us (and at 60.0992 us) crosses the rising pad edge, and ngspice accepts it because the default charge tolerance (chgtol, 1e-14 C) is larger than the whole charge on the output and driver nodes, so the truncation error check never cuts the step. With `.option chgtol=1e-17` added to the same deck, the overlap is 78 mV, as with a 2 ns step. The point at the end of that step is not a real state of the circuit. With the first sizes of the present stage it showed OUTP at 0.238 V and OUTN at 0.224 V, and the function run at ff_hot reported errors = 1 while the same netlist with a 2 ns step showed no more than 95 mV of overlap. The present sizes give 169 mV at that point (errors = 0), and the previous netlists gave 96 mV.

This check therefore depends on where the step lands, and any change that moves the ff_hot edge by a few ns can make it pass or fail. We suggest the testbench set a smaller chgtol or step limit. The figures come from `signoff sim signoff/houpad.toml function --corner ff_hot` and a rerun of the same deck with the overlap printed.
