* HOUPAD enable logic and output isolation
.subckt houpad_iso EN READY DP DN OUTP OUTN ENB CLAMP VDDG VDD VSS

* header gate drive
xpe ENB EN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; only turns the header off, no timing
xne1 ENB EN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; L = 2 um conducts most at ss_cold, the header gate is large
xne2 ENB EN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as xne1
xne3 ENB EN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as xne1

* ENB also drives the header's n-well, and its NMOS must sink the well junction current
* while enabled (about 40 nA at ff_hot).

* Discharge VDDG while disabled. Left floating, the gated nodes sit near VDDG and READY
* would take the stale DN for a valid level at the next enable.
xng VDDG ENB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; holds VDDG against the header leakage, no timing

* clamp, NAND(EN, READY)
xpa CLAMP EN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, no timing on disable
xpr CLAMP READY VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; L = 1 um, weaker against the NMOS stack while READY is part-way up
xna CLAMP EN na VDDG sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; in the biased p-well, small so READY rises fast
xnr na READY VSS VDDG sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as xna

* DN switches one inverter ahead of DP, so each NOR also takes the other output and
* cannot rise before it has fallen.

* The D-input pull-downs sit in the driver's p-well on VDDG, for the same forward body
* bias. The clamps stay in the substrate because they must hold with VDDG at 0 V.

* The D and cross-coupled pull-ups sit in their own n-well tied to VSS. Enabled, their
* sources are at VDDG and the forward body bias lifts a 1/0.5 PMOS from 20 to 150 nA at
* ss_cold, but only about doubles it at ff, 0.38 V, 70 C. It also leaks more there, so the
* D pull-downs are widened to keep the output overlap where it was. In power-down VDDG is
* at 0 V and the bias goes away. The CLAMP pull-ups stay in an n-well on VDD, so the clamp
* is not fought while READY is low.

* OUTP = NOR(DP, CLAMP, OUTN)
xpp1 pp1 CLAMP VDDG VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; wide, the stack is set by xpp3
xpp2 pp2 DP pp1 VSS sky130_fd_pr__pfet_01v8_lvt w=0.7 l=0.35 ad=0.203 as=0.203 pd=1.98 ps=1.98 ; small, xpp3 sets the current
xpp3 OUTP OUTN pp2 VSS sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; L = 0.5, an L = 0.35 device leaks too much at ff, 0.38 V, 70 C
xnp1a OUTP DP VSS VDDG sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.061 as=0.122 pd=0.71 ps=1.42 ; eight interdigitated fingers pull OUTP well down before OUTN can rise
xnp1b OUTP DP VSS VDDG sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.061 as=0.061 pd=0.71 ps=0.71
xnp1c OUTP DP VSS VDDG sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.061 as=0.061 pd=0.71 ps=0.71
xnp1d OUTP DP VSS VDDG sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.061 as=0.061 pd=0.71 ps=0.71
xnp1e OUTP DP VSS VDDG sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.061 as=0.061 pd=0.71 ps=0.71
xnp1f OUTP DP VSS VDDG sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.061 as=0.061 pd=0.71 ps=0.71
xnp1g OUTP DP VSS VDDG sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.061 as=0.061 pd=0.71 ps=0.71
xnp1h OUTP DP VSS VDDG sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.061 as=0.122 pd=0.71 ps=1.42
xnp2 OUTP CLAMP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; always-on clamp
xnp3 OUTP OUTN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; in the substrate, a VDDG body couples the enable step into OUTP

* OUTN = NOR(DN, CLAMP, OUTP)
xpn1 pn1 CLAMP VDDG VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpn2 pn2 DN pn1 VSS sky130_fd_pr__pfet_01v8_lvt w=0.7 l=0.35 ad=0.203 as=0.203 pd=1.98 ps=1.98
xpn3 OUTN OUTP pn2 VSS sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as xpp3
xnn1a OUTN DN VSS VDDG sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.061 as=0.122 pd=0.71 ps=1.42 ; as xnp1a
xnn1b OUTN DN VSS VDDG sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.061 as=0.061 pd=0.71 ps=0.71
xnn1c OUTN DN VSS VDDG sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.061 as=0.061 pd=0.71 ps=0.71
xnn1d OUTN DN VSS VDDG sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.061 as=0.061 pd=0.71 ps=0.71
xnn1e OUTN DN VSS VDDG sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.061 as=0.061 pd=0.71 ps=0.71
xnn1f OUTN DN VSS VDDG sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.061 as=0.061 pd=0.71 ps=0.71
xnn1g OUTN DN VSS VDDG sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.061 as=0.061 pd=0.71 ps=0.71
xnn1h OUTN DN VSS VDDG sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.061 as=0.122 pd=0.71 ps=1.42
xnn2 OUTN CLAMP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; always-on clamp
xnn3 OUTN OUTP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends houpad_iso
