crisp-chop model, chopped path and integrator with their nodes held, choppers frozen in phase 1
.include held.sp

.control
set num_threads=1
set rail_core = xdut.xcore

* Check the held operating point
op
.include ../rail_check.sp
let held_current = vecmax(abs(i(vhold_n1))) + vecmax(abs(i(vhold_integrator))) + vecmax(abs(i(vhold_intp))) + vecmax(abs(i(vhold_intn)))
print held_current
set held = $curplot

* Drive the inputs differentially
reset
alter @vdiff[acmag] = 1
ac dec 1 10 100k
let stage_current = (i(vhold_intn) - i(vhold_intp))/2
let gm3 = real(stage_current[0])
print gm3
set input = $curplot

* Move the integrator output alone
reset
alter @vhold_integrator[acmag] = 1
ac dec 1 10 100k
let omega = 2*pi*real(frequency[4])
let rz = 1/real(i(vhold_n1)[0])
let cint = imag(i(vhold_intn)[4])/omega
let output_self = -i(vhold_integrator) - i(vhold_n1) - i(vhold_intn)
let gi = real(output_self[0])
let c_int_out = imag(output_self[4])/omega
print rz
print cint
print gi
print c_int_out
set output_drive = $curplot

* Move each integrator input alone
reset
alter @vhold_intp[acmag] = 1
ac dec 1 10 100k
set plus_drive = $curplot
reset
alter @vhold_intn[acmag] = 1
ac dec 1 10 100k

* Combine the two into a differential drive
let omega = 2*pi*real(frequency[4])
let plus_self = vhold_intp#branch - {$plus_drive}.vhold_intp#branch
let minus_self = {$plus_drive}.vhold_intn#branch - vhold_intn#branch
let r3_stage = 4/real(plus_self[0] + minus_self[0])
let gmi = real({$plus_drive}.vhold_integrator#branch[0] - vhold_integrator#branch[0])/2
let c_int_in = imag(minus_self[4])/omega - {$output_drive}.cint
let cmatch = imag(plus_self[4])/omega - c_int_in
print r3_stage
print gmi
print c_int_in
print cmatch

* Find the gm stage's limits and offset with both its outputs at one level
* Slow ramps stand in for DC sweeps, whose far points at slow_cold fell over to the transient
* fallback. Each ramp starts from the held operating point and holds its end.
reset
let level = ({$held}.v(xdut.intp) + {$held}.v(xdut.intn))/2
alter vhold_intp dc = $&level
alter vhold_intn dc = $&level
alter @vdiff[pwl] = [ 0 0 1m 0.1 1.2m 0.1 ]
tran 10u 1.2m
set rising = $curplot
.include ../rail_check.sp
reset
let level = ({$held}.v(xdut.intp) + {$held}.v(xdut.intn))/2
alter vhold_intp dc = $&level
alter vhold_intn dc = $&level
alter @vdiff[pwl] = [ 0 0 1m -0.1 1.2m -0.1 ]
tran 10u 1.2m
.include ../rail_check.sp
let rising_current = ({$rising}.vhold_intn#branch - {$rising}.vhold_intp#branch)/2
let falling_current = (vhold_intn#branch - vhold_intp#branch)/2
let i3_max = (rising_current[length(rising_current) - 1] - falling_current[length(falling_current) - 1])/2
let vos3 = rising_current[0]/{$input}.gm3 - ({$rising}.v(inp)[0] - {$rising}.v(inn)[0])
print i3_max
print vos3
.endc
.end
