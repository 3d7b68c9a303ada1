* HOUPAD output driver, DN = not XN and DP = XN
.subckt houpad_driver XN DN DP VDDG VDD VSS

* Every NMOS here sits in its own p-well (deep n-well at VDD) tied to VDDG. Enabled, the
* forward body bias gives about 12 times the current at ss_cold, and in power-down VDDG
* is held at 0 V, so the bias and its junction current go away with the domain.

* The PMOS sit in the n-well of the NOR pull-ups, tied to VSS, so they too are forward biased
* by VDDG only while enabled. In a scratch run of the drawn core that took the slowest ss_cold
* edge from 2.06 to 1.92 us, and one biased first-stage PMOS drives DN up as fast as three plain
* ones while loading XN with a third of the gate.

* Both stages are built from narrow fingers. At ss_cold a 0.42/0.35 PMOS gives more current
* per um2 of gate than any wider one, and a 0.42/0.5 NMOS in the biased p-well gives as much
* per um2 as a 5 um device and nearly twice a 1/0.35 one per um. XN and DN are slow ramps,
* so every um2 saved on them is time. Each row is interdigitated, and its inner drains and
* sources are shared by two fingers, which also halves the junction current in the p-well.

* first stage, XN to DN
xpd1 DN XN VDDG VSS sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnd1 DN XN VSS VDDG sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.061 as=0.122 pd=0.71 ps=1.42
xnd2 DN XN VSS VDDG sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.061 as=0.061 pd=0.71 ps=0.71
xnd3 DN XN VSS VDDG sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.061 as=0.061 pd=0.71 ps=0.71
xnd4 DN XN VSS VDDG sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.061 as=0.061 pd=0.71 ps=0.71
xnd5 DN XN VSS VDDG sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.061 pd=1.42 ps=0.71

* second stage, DN to DP
xps1 DP DN VDDG VSS sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.061 as=0.122 pd=0.71 ps=1.42
xps2 DP DN VDDG VSS sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.061 as=0.061 pd=0.71 ps=0.71
xps3 DP DN VDDG VSS sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.061 pd=1.42 ps=0.71
xns1 DP DN VSS VDDG sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.061 as=0.122 pd=0.71 ps=1.42
xns2 DP DN VSS VDDG sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.061 as=0.061 pd=0.71 ps=0.71
xns3 DP DN VSS VDDG sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.061 as=0.061 pd=0.71 ps=0.71
xns4 DP DN VSS VDDG sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.061 as=0.061 pd=0.71 ps=0.71
xns5 DP DN VSS VDDG sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.061 pd=1.42 ps=0.71
.ends houpad_driver
