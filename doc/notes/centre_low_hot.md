# Hysteresis centre at fast, low supply and hot

At ff, 0.38 V, 70 C the hysteresis centre sits well above REF. The hysteresis testbench gives an upper point of 281.9 mV and a lower point of 207.3 mV, so the centre is 54.6 mV above VDD/2 and the width is 74.7 mV (`signoff sim signoff/houpad.toml hysteresis --corner ff_hot --at vdd=0.38 --at temp=70`, schematic). Mid-supply is then 17 mV below the lower point. When the inband testbench returns the pad to VDD/2 after a rising edge, the outputs correctly fall back, and the project row inband_low_hot counts 4 errors there. The same testbench passes at tt, ss_cold and ff_hot.

The cause is the input inverter. It is skewed towards its PMOS so that the window is centred at ss_cold, where the LVT NMOS is weakest (see the note on the slow falling edge), and the reference inverter has a different size ratio and length. The two switching points therefore move apart with process, supply and temperature, and the centre runs from about 20 mV below REF at ss_cold to 55 mV above it at ff, 0.38 V, 70 C. The stretch row centre_tracking (72.7 mV at tt) shows the same offset.

This is open. Centring the window over every corner needs the reference inverter to be a scaled replica of the input inverter, with the same lengths and size ratio, so that their switching points drift together. That changes the XP side, which now sets the REF hold window and the load on XN, so it needs its own pass over the delay, ref_hold and hysteresis rows.
