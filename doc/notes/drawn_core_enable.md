# Enable time on the drawn core

With the doubled Schmitt trigger and the first release-logic layout, the enable time at ss_cold rose from 2.81 us on the schematic to 6.70 us on the extracted core, and to 9.86 us in the worst of 20 mismatch samples, against 5 us. Probing the first enable with the pad low showed VDDG up and the driver pattern valid 1.8 us after EN, but CHECK needed another 3.5 us to fall. Its series pull-downs sat in the substrate and drove 8.7 fF of wire plus the VALID gates. VALID and READY then took 0.5 to 0.8 us each through their stacked PMOS pull-ups, and CLAMP, with 17 fF of wire and the NOR pull-up gates, another 0.6 us.

The three CHECK pull-downs now sit in the VDDG p-well, and the VALID and READY pull-ups in an n-well tied to VSS, so all of them are forward biased only while enabled. The NBAD pull-downs stay in the substrate, since they load XN, DN and DP. A scratch run of the extracted deck took the enable time to 4.30 us with the CHECK change alone and to 3.19 us with both. The sign-off run gives 3.17 us nominal and 3.42 us in the worst of 20 samples, with no glitch at any corner, and function_low_hot still holds at ff, 0.38 V, 70 C, where a leaking PMOS once held CHECK up.

Runs: `signoff sim signoff/houpad.toml enable --corner ss_cold` (extracted core) and a scratch copy of its deck with probes on VDDG, XN, DP, CHECK, VALID, NREADY, READY and CLAMP.
