* Header candidates conducting at ss, 0 C, VSG = VDS = 0.38 V
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.include header_candidates.spice
.temp 0
vsupply vsup 0 0.38
vgate gate 0 0
.end
