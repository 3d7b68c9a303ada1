* HOUPAD output driver, DN = not XN and DP = XN
.subckt houpad_driver XN DN DP VDDG VDD VSS

* Every NMOS here sits in its own p-well (deep n-well at VDD) tied to VDDG. Enabled, the
* forward body bias gives about 12 times the current at ss_cold, and in power-down VDDG
* is held at 0 V, so the bias and its junction current go away with the domain.

* first stage, XN to DN
* small on XN, so the Schmitt trigger's edge is not slowed
xpd DN XN VDDG VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnd DN XN VSS VDDG sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; L = 0.35 gives the most current per gate area

* second stage, DN to DP
* the wide PMOS lets DP rise early on the slow fall of DN
xpp DP DN VDDG VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnp DP DN VSS VDDG sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* p-well to deep n-well, shared with the NOR pull-downs, estimated until drawn
cw_pwell VDDG VDD 20f
.ends houpad_driver
