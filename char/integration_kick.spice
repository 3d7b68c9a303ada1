* HOUPAD kick on REF from rail-to-rail pad steps, REF fed from VDD/2 through 100 kohm and 1 Mohm
.include ../netlist/houpad.spice

.param vsup = {vdd}
.csparam vsup = {vsup}

vdd VDD 0 {vsup}
vpad padsrc 0 pwl(0 0 20u 0 20.1u {vsup} 120u {vsup} 120.1u 0)
rpad padsrc PAD 10k
vref refsrc 0 {vsup/2}
rref refsrc REF 100k
ven ensrc 0 pwl(0 0 1u 0 1.1u {vsup})
ren ensrc EN 10k
cop OUTP 0 10f
con OUTN 0 10f

xdut PAD REF EN OUTP OUTN VDD 0 houpad

* The default chgtol exceeds the charge on the output nodes, so a long step could jump
* across a whole ff_hot edge and leave a both-high point or a false toggle that the circuit
* never shows.
.option chgtol=1e-17

.control
foreach source 100k 1meg
  alter rref = $source
  tran 1n 220u 0 2n

  * Excursion from the level just before each edge, and the time from the edge until REF
  * is back within 1 mV of it for good. The edges are 100 us apart because XP takes some
  * 60 us to settle at ss_cold.
  let last = length(time) - 1
  let index = 0
  foreach edge rise fall
    let start = 20u + 100u * index
    let index = index + 1
    let stop = start + 100u
    let before = start - 0.1u
    meas tran base find v(ref) at=$&before
    let window = (time ge start) * (time lt stop)
    let swing = abs(v(ref) - base) * window
    let excursion_mv = 1e3 * vecmax(swing)
    let outside = swing gt 1m
    let back = vecmax(time[1,last] * outside[0,last - 1])
    let settle_ns = 1e9 * (back - start) * (back gt 0)
    set excursion_$edge = $&excursion_mv
    set settle_$edge = $&settle_ns
  end
  let rise = $excursion_rise
  let fall = $excursion_fall
  let kick_mv = (rise + fall + abs(rise - fall)) / 2
  let rise = $settle_rise
  let fall = $settle_fall
  let settle_ns = (rise + fall + abs(rise - fall)) / 2
  set kick_$source = $&kick_mv
  set settle_$source = $&settle_ns
end

let kick_100k_mv = $kick_100k
let kick_1meg_mv = $kick_1meg
let settle_100k_ns = $settle_100k
let settle_1meg_ns = $settle_1meg
echo "kick_100k_mv = $&kick_100k_mv"
echo "settle_100k_ns = $&settle_100k_ns"
echo "kick_1meg_mv = $&kick_1meg_mv"
echo "settle_1meg_ns = $&settle_1meg_ns"
.endc
.end
