* HOUPAD input ESD network
.subckt houpad_esd PAD PADI VDD VSS

* The kit's diode series resistance is near zero ohm, and its huge conductance leaves
* microamps of rounding error at a high-impedance pad, so we set rs_int to zero.

* primary clamps
xdn1 VSS PAD sky130_fd_pr__diode_pw2nd_05v5 area=100 perim=40 rs_int=0 ; 10 x 10 um, about 16 pA at ff_hot
xdp1 PAD VDD sky130_fd_pr__diode_pd2nw_05v5 area=100 perim=40 rs_int=0 ; as xdn1

* series resistor
xr PAD PADI VSS sky130_fd_pr__res_high_po_0p35 l=3.5 ; 10 squares, 4.4 kohm at tt, PADI follows PAD with a 0.14 ns time constant

* secondary clamps
xdn2 VSS PADI sky130_fd_pr__diode_pw2nd_05v5 area=4 perim=8 rs_int=0 ; 2 x 2 um, carries only what the resistor lets through
xdp2 PADI VDD sky130_fd_pr__diode_pd2nw_05v5 area=4 perim=8 rs_int=0 ; as xdn2

* bond pad and its wire, estimated
cpad PAD VSS 150f
.ends houpad_esd
