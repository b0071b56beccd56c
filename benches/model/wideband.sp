crisp-chop model, wideband path with its nodes held, choppers frozen in phase 1
.include held.sp

.control
set num_threads=1
set rail_core = xdut.xcore

* Check the held operating point against the closed loop
op
.include ../rail_check.sp
let held_current = vecmax(abs(i(vhold_n1))) + vecmax(abs(i(vhold_integrator))) + vecmax(abs(i(vhold_intp))) + vecmax(abs(i(vhold_intn)))
print held_current
set held = $curplot

* Drive the inputs differentially, every node held
reset
alter @vdiff[acmag] = 1
ac dec 1 10 100k
let gm1 = -real(i(vhold_n1)[0])
print gm1
set input = $curplot

* Drive both inputs together
reset
alter @vcommon[acmag] = 1
ac dec 1 10 100k
let omega = 2*pi*real(frequency[4])
let cin = -imag(i(eplus)[4] + i(eminus)[4])/(2*omega)
print cin

* Move n1 with the integrator output, so that Rz carries nothing, the output held
reset
alter @vhold_n1[acmag] = 1
alter @vhold_integrator[acmag] = 1
ac dec 1 10 100k
set n1_drive = $curplot

* Move the output alone, n1 held
reset
alter @vhold_out[acmag] = 1
ac dec 1 10 100k

* Split off the Miller branch, which carries the current that reaches n1 from the output
let omega = 2*pi*real(frequency[4])
let miller = i(vhold_n1)
let impedance = 1/miller[4]
let rnull = real(impedance)
let cc = -1/(omega*imag(impedance))
let n1_self = -{$n1_drive}.vhold_n1#branch - miller
let g1 = real(n1_self[0])
let c1 = imag(n1_self[4])/omega
let gm2 = real(miller[0]) - real({$n1_drive}.vhold_out#branch[0])
let out_self = -i(vhold_out) - miller
let g2 = real(out_self[0])
let c2 = imag(out_self[4])/omega
print g1
print c1
print cc
print rnull
print gm2
print g2
print c2

* Find the input stage's limits and offset with Rz carrying nothing, n1 held
* Slow ramps stand in for DC sweeps. Past a few tens of mV the folded stage's output cascode cuts
* off and leaves its fold node floating, where the DC points at slow_cold fell over to the
* transient fallback. Each ramp starts from the held operating point and holds its end.
reset
let n1_level = {$held}.v(xdut.n1)
alter vhold_integrator dc = $&n1_level
alter @vdiff[pwl] = [ 0 0 1m 0.3 1.2m 0.3 ]
tran 10u 1.2m
set rising = $curplot
.include ../rail_check.sp
reset
let n1_level = {$held}.v(xdut.n1)
alter vhold_integrator dc = $&n1_level
alter @vdiff[pwl] = [ 0 0 1m -0.3 1.2m -0.3 ]
tran 10u 1.2m
.include ../rail_check.sp

* The stage sinks its whole tail out of n1 but sources only its folded branch into it
let i1_sink = -{$rising}.vhold_n1#branch[length({$rising}.vhold_n1#branch) - 1]
let i1_source = vhold_n1#branch[length(vhold_n1#branch) - 1]
let vos1 = -{$rising}.vhold_n1#branch[0]/{$input}.gm1 - ({$rising}.v(inp)[0] - {$rising}.v(inn)[0])
print i1_sink
print i1_source
print vos1

* Turn the driver off to leave the pull-up current
reset
alter vhold_n1 dc = 0
op
.include ../rail_check.sp
let i2_max = i(vhold_out)
print i2_max
.endc
.end
