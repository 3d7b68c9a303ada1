* HOUPAD centre tracking, REF at 0.15, 0.20 and 0.25 V
.include ../netlist/houpad.spice

.param vsup = {vdd}
.csparam vsup = {vsup}

vdd VDD 0 {vsup}
vpad padsrc 0 pwl(0 0 20u 0 1.02m {vsup} 1.04m {vsup} 2.04m 0)
rpad padsrc PAD 10k
vref refsrc 0 0.2
rref refsrc REF 100k
ven ensrc 0 {vsup}
ren ensrc EN 10k
cop OUTP 0 10f
con OUTN 0 10f

xdut PAD REF EN OUTP OUTN VDD 0 houpad

* The default chgtol exceeds the charge on the output nodes, so a long step could jump
* across a whole ff_hot edge and leave a both-high point or a false toggle that the circuit
* never shows.
.option chgtol=1e-17

.control
let vhalf = vsup / 2
set worst = 0

* same slow ramp as the hysteresis bench, since a DC sweep loses the latch state
foreach ref 0.15 0.20 0.25
  alter vref dc = $ref
  tran 100n 2.04m 0 1u

  * a latch that never switches keeps these presets, a full-supply error
  let utp = -1
  let ltp = -1
  meas tran utp find v(pad) when v(outp)=$&vhalf rise=1
  meas tran ltp find v(pad) when v(outp)=$&vhalf fall=1
  let switched = (utp gt 0) * (ltp gt 0)
  let error = abs((utp + ltp) / 2 - $ref) * switched + vsup * (1 - switched)
  let error_mv = 1e3 * error
  echo "ref $ref: utp $&utp ltp $&ltp error_mv $&error_mv"
  let worst = ($worst + error_mv + abs($worst - error_mv)) / 2
  set worst = $&worst
end

echo "error_mv = $worst"
.endc
.end
