# Output break before make

DN switches one inverter delay ahead of DP. With plain two-input NOR gates, a falling pad would let OUTN rise while OUTP is still high, and a rising pad would do the same to OUTP after DN has already pulled OUTN down. So each NOR takes the other output as a third input, in the pull-up stack and as a pull-down. An output can then rise only once the other has fallen. The two-input version was not simulated.

The device of the pull-up stack that the other output drives (xpp3, xpn3) is 1.5/0.5 um, while the CLAMP and D devices above it are 2/0.35 um. It sets the level the other output must reach before the rise can start. The cross-coupled pull-downs (xnp3, xnn3) are 1/0.35 um in the substrate.

The figure of merit is the largest value of the lower of the two outputs over the pad edges (the overlap). The table below was measured on the earlier sizes (0.42/0.35 um cross PMOS, 1.5/0.35 um D pull-downs) in a scratch copy of the delay testbench with a 2 ns step limit, schematic.

| Corner | Overlap, pad rising | Overlap, pad falling |
|---|---|---|
| tt | 43 mV | 49 mV |
| ss_cold | 12 mV | 16 mV |
| ff_hot | 61 mV | 79 mV |

With 2/0.35 um devices on the other output as well, the worst ff_hot overlap was 90 mV.

## Function testbench at ff_hot

The function testbench counts a sample with both outputs above VDD/2 as an error. It runs with a 20 ns step limit, and at ff_hot the whole output edge takes about 5 ns. A step that ends at 40.0992 us (and at 60.0992 us) crosses the rising pad edge, and ngspice accepts it because the default charge tolerance (chgtol, 1e-14 C) is larger than the whole charge on the output and driver nodes, so the truncation error check never cuts the step. With `.option chgtol=1e-17` added to the same deck, the overlap is 78 mV, as with a 2 ns step. The point at the end of that step is not a real state of the circuit. With the first sizes of the present stage it showed OUTP at 0.238 V and OUTN at 0.224 V, and the function run at ff_hot reported errors = 1 while the same netlist with a 2 ns step showed no more than 95 mV of overlap. The present sizes give 169 mV at that point (errors = 0), and the previous netlists gave 96 mV.

This check therefore depends on where the step lands, and any change that moves the ff_hot edge by a few ns can make it pass or fail. We suggest the testbench set a smaller chgtol or step limit. The figures come from `signoff sim signoff/houpad.toml function --corner ff_hot` and a rerun of the same deck with the overlap printed.

## Fast, low supply and hot

At ff, 0.38 V, 70 C an L = 0.35 LVT PMOS with its gate at its source still carries about 55 nA, so the 0.42/0.35 cross PMOS hardly held OUTP back while OUTN was high. The overlap there reached 118 mV with nominal devices and 152 mV in the worst of 20 mismatch samples, against the 190 mV at which the hysteresis and function testbenches flag both outputs high. A slightly different draw crossed the flag in a scratch run. We lengthened the cross PMOS and widened the D-input pull-downs so that the falling output gets well down before the other can rise.

| Variant | tpd_us at ss_cold | Overlap, nominal | Overlap, worst of 20 |
|---|---|---|---|
| earlier sizes | 1.47 | 118 mV | 152 mV |
| D pull-downs 2.5/0.35 | 1.48 | 95 mV | 124 mV |
| cross PMOS 0.42/0.5 | 2.41 | 43 mV | 65 mV |
| cross PMOS 1.5/0.5 | 1.62 | 90 mV | 104 mV |
| cross PMOS 1.5/0.5, D pull-downs 2.5/0.35 (kept) | 1.62 | 51 mV | 74 mV |
| cross PMOS 1.5/0.5, D pull-downs 3.5/0.35 | 1.66 | 32 mV | 52 mV |

The delay comes from `signoff sim signoff/houpad.toml delay --corner ss_cold`. The overlap is the peak of the lower output after the enable in the delay testbench at `--corner ff_hot --at vdd=0.38 --at temp=70 --samples 20 --seed 3`, re-run with that peak printed (schematic). With the kept sizes the same figure is 9 mV at tt, 2 mV at ss_cold and 68 mV at ff_hot, and 100 mismatch samples with seed 3 keep both latch states and toggle cleanly at ss and ff, 0.38 V, 70 C.
