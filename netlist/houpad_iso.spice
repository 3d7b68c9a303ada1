* HOUPAD enable logic and output isolation
.subckt houpad_iso EN READY DP DN OUTP OUTN ENB CLAMP VDDG VDD VSS

* header gate drive
xpe ENB EN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; only turns the header off, no timing
xne1 ENB EN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; L = 2 um conducts most at ss_cold, the header gate is large
xne2 ENB EN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as xne1
xne3 ENB EN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as xne1

* ENB also drives the header's n-well, and its NMOS must sink the well junction current
* while enabled (about 40 nA at ff_hot). The well capacitance is an estimate until drawn.
cw_nwell ENB VSS 20f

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

* OUTP = NOR(DP, CLAMP, OUTN)
xpp1 pp1 CLAMP VDDG VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; wide, the stack is set by xpp3
xpp2 pp2 DP pp1 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp3 OUTP OUTN pp2 VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; L = 0.5, an L = 0.35 device barely turns off at ff, 0.38 V, 70 C
xnp1 OUTP DP VSS VDDG sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.35 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; pulls OUTP well down before OUTN can start to rise
xnp2 OUTP CLAMP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; always-on clamp
xnp3 OUTP OUTN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; in the substrate, a VDDG body couples the enable step into OUTP

* OUTN = NOR(DN, CLAMP, OUTP)
xpn1 pn1 CLAMP VDDG VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpn2 pn2 DN pn1 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpn3 OUTN OUTP pn2 VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; as xpp3
xnn1 OUTN DN VSS VDDG sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.35 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; as xnp1
xnn2 OUTN CLAMP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; always-on clamp
xnn3 OUTN OUTP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends houpad_iso
