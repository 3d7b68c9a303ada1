* Header PMOS on current at ss_cold against off current at ff_hot
.control
set num_threads=1
source header_on.spice
op
source header_off.spice
op

* one row per candidate, currents per um of width, in pA
set names = ( s1 s2 s3 s4 s5 s16 s6 s7 s8 s9 s10 s26 s22 s23 s24 s25 s11 s17 s18 s19 s20 s21 s12 s13 s14 s15 t1 t2 t3 t6 t4 t5 )
set kinds = ( lvt lvt lvt lvt lvt lvt lvt lvt lvt lvt lvt lvt lvt lvt lvt lvt lvt lvt lvt lvt lvt lvt std std hvt hvt lvt lvt lvt lvt std hvt )
set widths = ( 1 1 1 1 1 1 0.42 0.55 3 5 7 5 3 4 6 7 5 5 5 5 3 7 1 1 1 1 1 1 5 5 1 1 )
set lengths = ( 0.35 0.5 1 2 4 8 0.35 0.35 0.35 0.35 0.35 1.5 2 2 2 2 1 2 4 8 4 4 0.35 1 0.35 1 0.35 1 0.35 2 0.35 0.35 )
set stacks = ( 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 2 2 2 2 2 2 )
echo "kind w_um l_um stack ion_pa_um ioff_pa_um ratio"
let k = 0
foreach name $names
  let k = k + 1
  let ion = op1.v{$name}#branch / $widths[$&k] * 1e12
  let ioff = op2.v{$name}#branch / $widths[$&k] * 1e12
  let ratio = ion / ioff
  echo "$kinds[$&k] $widths[$&k] $lengths[$&k] $stacks[$&k] $&ion $&ioff $&ratio"
end
.endc
.end
