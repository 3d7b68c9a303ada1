# Hysteresis centre at fast, low supply and hot

At ff, 0.38 V, 70 C the hysteresis centre sits well above REF. The hysteresis testbench gives an upper point of 281.9 mV and a lower point of 207.3 mV, so the centre is 54.6 mV above VDD/2 and the width is 74.7 mV (`signoff sim signoff/houpad.toml hysteresis --corner ff_hot --at vdd=0.38 --at temp=70`, schematic). Mid-supply is then 17 mV below the lower point. When the inband testbench returns the pad to VDD/2 after a rising edge, the outputs correctly fall back, and the project row inband_low_hot counts 4 errors there. The same testbench passes at tt, ss_cold and ff_hot.

The cause is that the input inverter alone sets the centre. The reference inverter is a small fraction of the XP-side feedback, so XP swings from rail to rail as the complement of XN and REF barely moves it. The pad points are then where the input inverter overpowers the XN-side feedback, and the input inverter is skewed towards its PMOS so that the window is centred at ss_cold, where the LVT NMOS is weakest (see the note on the slow falling edge). Its switching point moves with process, supply and temperature, and the centre runs from about 20 mV below REF at ss_cold to 55 mV above it at ff, 0.38 V, 70 C. The stretch row centre_tracking (73 mV at tt) shows the same thing.

This is open. Centring the window over every corner needs either an input inverter whose own switching point stays at mid-supply (an N and P pair that drift together, see the note on switching-point drift) or an XP side in which REF sets the level of XP. The second narrows the REF hold window that the ref_hold row guards, because the window is only as wide as the pad's hysteresis when both sides have the same comparator-to-feedback ratio. Either needs its own pass over the delay, ref_hold and hysteresis rows.
