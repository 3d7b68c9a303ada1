# VALID gate: a stack of three and leaky short PMOS

VALID was one gate, NOT(CHECK OR (DN AND (XN OR DP))), with a stack of three PMOS (XN, DP, CHECK) for the pad-high pattern. With READY starting from 0 V, two sizings failed.

With the PMOS on XN, DN and DP at 0.42/0.35 um, an invalid pattern (XN low, DN and DP high) held VALID at 339 mV at ff, 0.38 V, 70 C, because two off L = 0.35 um PMOS outleak the NMOS stack (up to 221 mV over 40 mismatch draws with that stack biased). With them at 0.42/0.5 um, mismatch sample 6 at ss_cold took 5.01 us, because one weak PMOS on XN let VALID creep up at 0.07 V/us.

The term DN AND (XN OR DP) now has its own gate (NBAD) and an inverter, and VALID = NOR(CHECK, BAD) uses 1/0.5 um PMOS that sit on none of XN, DN and DP. The load on those three nodes is as before, the delay testbench gave 1.624 us at ss_cold against 1.623 us with the driver of that time, and an invalid pattern leaves VALID below 5 mV in 41 draws at ff, 0.38 V, 70 C.

Levels are DC operating points of houpad_ready alone with XN, DN and DP forced (scratch deck, corner models as signoff writes them). Timings are `signoff sim signoff/houpad.toml delay enable --corner ss_cold --samples 20 -j 2`. All are schematic.
