# LOWG trip point

LOWG is fed from VDD and falls once xng, gated by VDDG, overtakes xpg. Both currents move exponentially with VDDG in opposite directions, so the trip depends mostly on the corner and little on the ratio of the two devices. The comments said that LOWG falls near the full supply. A DC sweep of VDDG with the two devices alone gives the trip below, as a share of VDD.

| Corner | xpg 0.42/0.5, xng 0.42/2 in the substrate | xpg 2/0.5, xng 0.42/2 biased |
|---|---|---|
| ss_cold | 58 % | 60 % |
| tt | 71 % | 70 % |
| ff_hot | 81 % | 77 % |
| ff, 0.38 V, 70 C | 87 % | 84 % |

Below the trip LOWG holds READY low through xno1. Above it only VALID keeps the latch from setting, and VALID rejects every pattern but the two valid ones. xng now sits in the biased p-well, so LOWG falls 0.1 us after VDDG reaches 90 % at ss_cold instead of 0.6 us, and xpg was widened to keep the trip near 60 %. The project row enable_mismatch covers the trip under mismatch.

The sweep is a scratch deck (`dc` of VDDG from 0 to VDD in 1 mV steps, LOWG crossing VDD/2) with the corner models that signoff writes, schematic.
