# ESD diodes and the kit's series resistance

The first ESD netlist used the kit diodes as they come. With the pad held at VDD through the 10 kohm source, the operating point put PAD at 0.437 V, above both the source and VDD, and 0.6 to 3.7 uA flowed out of a diode that should leak picoamps. At ff_hot the powerdown bench then stopped with "Timestep too small" on the VDD branch.

The cause is the diode subcircuits' series resistance, rs_int = 600e-12 (pd2nw) and 981e-12 (pw2nd), which becomes a conductance near 1e9 S or more. Rounding errors of a few attovolts across it already give microamps, and a high-impedance node such as PAD or PADI has nothing to hold it.

We set rs_int = 0 on each ESD diode instance, so ngspice drops the internal node. The pad then sits at 0.4000 V at tt and the whole network leaks about 1 pA. The real series resistance of a 10 x 10 um diode is a few ohms and does not matter at these currents, although an ESD strike simulation would need it back.
