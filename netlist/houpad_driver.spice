* HOUPAD output driver, DN = not XN and DP = XN
.subckt houpad_driver XN DN DP VDDG VDD VSS

* first stage, XN to DN
* minimum PMOS at L = 0.35, which is far stronger than any longer LVT PMOS at ss_cold
xpd DN XN VDDG VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
* one 3.5/0.5 NMOS keeps the load on XN small, and L = 0.5 drives more than L = 0.15 at ss_cold
xnd DN XN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.5 ad=1.015 as=1.015 pd=7.58 ps=7.58

* second stage, DN to DP
* same PMOS as the first stage
xpp DP DN VDDG VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
* two NMOS fingers for the NOR input and wire load on DP
xnp1 DP DN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
xnp2 DP DN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
.ends houpad_driver
