# Short NMOS in the enable logic at ss_cold

The first ENB inverter used two stacked 2 um NMOS at L = 0.15 um to pull the header gate down. At ss_cold ENB never left VDD. An LVT NMOS at L = 0.15 um conducts only about 0.5 nA per um there with 0.38 V on its gate, while L = 1 to 2 um gives 4 nA per um, and the PMOS gives 85 nA per um. The header gate is 40 um2 of thin oxide, a few hundred fF.

Every NMOS in houpad_iso and houpad_ready that has to switch at ss_cold is now at least 0.5 um long, except the cross-coupled NOR pull-downs (xnp3, xnn3), which only help an output that is already falling. The ENB pull-down is three 4 um devices at L = 2 um, which leak 0.1 nA in all at ff_hot and bring ENB to half supply 0.38 us after EN at ss_cold.
