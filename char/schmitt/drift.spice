* LVT inverter switching-point drift per bin and length
.control
set num_threads=1

* candidate inverters, gate tied to drain
echo "* candidate inverters" > candidates.spice
let count = 0
foreach nl 0.15 0.18 0.25 0.5 1 2
  foreach nw 0.42 0.7 1.5 3.5 6
    foreach pl 0.35 0.5 1 1.5 2 4
      foreach pw 0.5 0.9 2.5 4 6
        let area = $pw*$pl
        if area ge 0.85
          let count = count + 1
          let nad = 0.29*$nw
          let npd = 2*($nw+0.29)
          let pad = 0.29*$pw
          let ppd = 2*($pw+0.29)
          echo "xn$&count o$&count o$&count 0 0 sky130_fd_pr__nfet_01v8_lvt w=$nw l=$nl ad=$&nad as=$&nad pd=$&npd ps=$&npd" >> candidates.spice
          echo "xp$&count o$&count o$&count vdd vdd sky130_fd_pr__pfet_01v8_lvt w=$pw l=$pl ad=$&pad as=$&pad pd=$&ppd ps=$&ppd" >> candidates.spice
        end
      end
    end
  end
end

* one operating point per corner
echo "* tt" > corner_tt.spice
echo ".lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt" >> corner_tt.spice
echo ".temp 27" >> corner_tt.spice
echo "vdd vdd 0 0.40" >> corner_tt.spice
echo ".include candidates.spice" >> corner_tt.spice
echo ".end" >> corner_tt.spice

echo "* ss_cold" > corner_ss_cold.spice
echo ".lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss" >> corner_ss_cold.spice
echo ".temp 0" >> corner_ss_cold.spice
echo "vdd vdd 0 0.38" >> corner_ss_cold.spice
echo ".include candidates.spice" >> corner_ss_cold.spice
echo ".end" >> corner_ss_cold.spice

echo "* ff_hot" > corner_ff_hot.spice
echo ".lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff" >> corner_ff_hot.spice
echo ".temp 70" >> corner_ff_hot.spice
echo "vdd vdd 0 0.45" >> corner_ff_hot.spice
echo ".include candidates.spice" >> corner_ff_hot.spice
echo ".end" >> corner_ff_hot.spice

source corner_tt.spice
op
source corner_ss_cold.spice
op
source corner_ff_hot.spice
op

* offsets from half supply and drift from tt, in mV
echo "| NMOS W/L (um) | PMOS W/L (um) | PMOS area (um2) | tt (mV) | ss_cold (mV) | ff_hot (mV) | drift (mV) |"
echo "|---|---|---|---|---|---|---|"
let count = 0
foreach nl 0.15 0.18 0.25 0.5 1 2
  foreach nw 0.42 0.7 1.5 3.5 6
    foreach pl 0.35 0.5 1 1.5 2 4
      foreach pw 0.5 0.9 2.5 4 6
        let area = $pw*$pl
        if area ge 0.85
          let count = count + 1
          let typical = 1000*(op1.v(o$&count) - 0.20)
          let slow = 1000*(op2.v(o$&count) - 0.19)
          let fast = 1000*(op3.v(o$&count) - 0.225)
          let drift = max(abs(slow - typical), abs(fast - typical))
          let typical = floor(10*typical + 0.5)/10
          let slow = floor(10*slow + 0.5)/10
          let fast = floor(10*fast + 0.5)/10
          let drift = floor(10*drift + 0.5)/10
          echo "| $nw/$nl | $pw/$pl | $&area | $&typical | $&slow | $&fast | $&drift |"
        end
      end
    end
  end
end
.endc
.end
