# Hysteresis collapse with a short comparator NMOS

With five 3.5/0.15 comparator NMOS fingers the quasi-static width was 20 to 40 mV at tt and under 5 mV at ff, 0.45 V, 70 C, while ss_cold gave about 140 mV. Resizing the feedback moved the tt width but not the collapse.

The pair regenerates only while the feedback transconductance times the output resistance at XN and XP exceeds one. At L = 0.15 um drain-induced barrier lowering keeps the comparator's output resistance low, and at ff_hot the devices also leave weak inversion. The weak-inversion width formula (VDD minus 2nUT ln R) assumes saturated devices and misses this.

The comparator NMOS went to L = 0.5 um, which brought the ff, 0.45 V, 70 C width from under 5 mV to about 116 mV. Since the XP side became a copy of the XN side, two of the three comparator fingers are 2/0.15 again for their low drift, and one 2.75/0.5 finger with the doubled feedback keeps the loop gain. Three short fingers alone kept 50.0 mV at ff, 0.38 V, 70 C but reached 254.7 mV at ss, 0.45 V, 0 C. The mixed comparator gives 61.5 to 239.1 mV over the 27 points (`signoff sim signoff/houpad.toml hysteresis --corner tt,ss_cold,ff_hot --samples 0 --at vdd=0.38,0.40,0.45 --at temp=0,27,70`, schematic).
