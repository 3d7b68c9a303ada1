# Output break before make

DN switches one inverter delay ahead of DP. With plain two-input NOR gates, a falling pad would let OUTN rise while OUTP is still high, and a rising pad would do the same to OUTP after DN has already pulled OUTN down. So each NOR takes the other output as a third input, in the pull-up stack and as a small pull-down. An output can then rise only once the other has fallen below about half supply. The two-input version was not simulated.

With DN leading DP by 100 ns, 100 ns edges, 12 fF on each output and the real header at ss_cold (scratch deck of houpad_iso and houpad_header alone, 40 fF on VDDG), we measured:

| Edge | From | To 50 % |
|---|---|---|
| falling output | its D input at 50 % | 0.23 us |
| rising output | DP or DN at 50 %, whichever is later | 0.74 to 0.76 us |

Both outputs were never above 30 mV together, and VDDG dipped 30 mV. The rising edge misses the 0.5 us NOR budget by about 0.25 us. Doubling the pull-up widths only brought it to 0.58 us and raised the VDDG dip to 43 mV, so this is left open for now.
