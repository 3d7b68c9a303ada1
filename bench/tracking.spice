* HOUPAD centre tracking, REF at 0.15, 0.20 and 0.25 V
.include ../netlist/houpad.spice

.param vsup = {vdd}
.csparam vsup = {vsup}

vdd VDD 0 {vsup}
vpad padsrc 0 0
rpad padsrc PAD 10k
vref refsrc 0 0.2
rref refsrc REF 100k
ven ensrc 0 {vsup}
ren ensrc EN 10k
cop OUTP 0 10f
con OUTN 0 10f

xdut PAD REF EN OUTP OUTN VDD 0 houpad

.control
let vhalf = vsup / 2
let vstep = 0.5m
set worst = 0

foreach ref 0.15 0.20 0.25
  alter vref dc = $ref
  * a latch that never switches leaves these presets, a full-supply error
  let utp = -1
  let ltp = -1
  dc vpad 0 $&vsup $&vstep
  meas dc utp find v(pad) when v(outp)=$&vhalf rise=1
  set utp = $&utp
  dc vpad $&vsup 0 -$&vstep
  meas dc ltp find v(pad) when v(outp)=$&vhalf fall=1
  let switched = ($utp gt 0) * (ltp gt 0)
  let error = abs(($utp + ltp) / 2 - $ref) * switched + vsup * (1 - switched)
  let error_mv = 1e3 * error
  echo "ref $ref: utp $utp ltp $&ltp error_mv $&error_mv"
  let worst = ($worst + error_mv + abs($worst - error_mv)) / 2
  set worst = $&worst
end

echo "error_mv = $worst"
.endc
.end
