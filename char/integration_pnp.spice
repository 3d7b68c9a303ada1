* HOUPAD bound on the vertical PNP of the VSS-tied n-wells
* The 14 PMOS whose n-well is tied to VSS have 5.6 um2 of p+ diffusion in the extracted core,
* sources on VDDG and drains at most at VDDG. While enabled each p+ region is the emitter of a
* PNP to the substrate, which the MOSFET models leave out. The kit's 3.4 x 3.4 um PNP with its
* emitter at VDD, scaled by area, bounds that collector current.

.param vsup = {vdd}
.csparam vsup = {vsup}

ve emitter 0 {vsup}
vb base 0 0
vc collector 0 0
xq collector base emitter sky130_fd_pr__pnp_05v5_W3p40L3p40

.control
op
let scale = 5.6 / (3.4 * 3.4)
let pnp_collector_na = 1e9 * scale * i(vc)
let pnp_base_na = 1e9 * scale * i(vb)
echo "pnp_collector_na = $&pnp_collector_na"
echo "pnp_base_na = $&pnp_base_na"
.endc
.end
