# Hysteresis collapse with a short comparator NMOS

## Symptom

With a 3.5/0.15 comparator NMOS (five fingers, 2.5/1 PMOS) and narrow feedback devices, the quasi-static width was 20 to 40 mV at tt and below 5 mV at ff_hot, 0.45 V and 70 C, while ss_cold gave about 140 mV. Changing the feedback bins moved the tt width but not the collapse at ff_hot.

## Cause

The pair only regenerates when the feedback transconductance times the output resistance at XN and XP exceeds one. At L = 0.15 um the comparator NMOS has strong drain-induced barrier lowering, so its output resistance is low, and it drops further at ff_hot where the devices leave weak inversion. The weak-inversion width formula (VDD minus 2nUT ln R) assumes saturated devices and does not see this.

## Fix

The comparator NMOS now uses L = 0.5 um (three 3.5/0.5 fingers). The ff_hot width at 0.45 V went from under 5 mV to about 116 mV, at the cost of a larger switching-point drift than the best L = 0.15 um pairs.

The lower-point feedback NMOS (xnfn) is now a 2/0.15 on purpose, because its weak drive at ss_cold helps the falling-pad edge. It is a small device beside the comparator, and the loop gain holds. The narrowest of the 27 hysteresis points is 72.8 mV at ff_hot, 0.38 V, 70 C, and the width at ff_hot, 0.45 V, 70 C is 129.6 mV (`signoff sim signoff/houpad.toml hysteresis --corner ff_hot --samples 0 --at vdd=0.38,0.40,0.45 --at temp=0,27,70`, schematic).

## Later change

With the XP side copied from the XN side (see the note on the centre at fast, low supply and hot), two of the three comparator NMOS fingers are now 2/0.15, beside one 2.75/0.5, because the short fingers drift less with process. The long finger and the stronger feedback (two 2.1/0.15 NMOS and two 0.42/1.5 PMOS on each side) keep the loop gain. A comparator made only of short fingers (three 2/0.15, with one 0.42/1.5 feedback PMOS) kept 50.0 mV at ff, 0.38 V, 70 C but reached 254.7 mV at ss, 0.45 V, 0 C, so the width varied too much with temperature. With the mixed comparator the 27 points give 61.5 to 239.1 mV (`signoff sim signoff/houpad.toml hysteresis --corner tt,ss_cold,ff_hot --samples 0 --at vdd=0.38,0.40,0.45 --at temp=0,27,70`, schematic).
