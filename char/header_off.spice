* Header candidates off at ff, 70 C, VSG = 0, VDS = 0.45 V
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.include header_candidates.spice
.temp 70
vsupply vsup 0 0.45
vgate gate vsup 0
.end
