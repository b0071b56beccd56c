crisp-chop supply and common-mode rejection at DC and 1 kHz, gain 100, chopping
.include ../spice/crisp_chop.sp
.include common.sp
.include clocks.sp
.include network.sp
.option reltol=1e-5
.param common=0.3 step=50m amplitude=50m frequency=1k
.param supply_step=1.5m common_step=3m supply_sine=4.5m common_sine=6m stop=7.5m
.csparam stop_s={stop}

* The measurement windows in crisp_chop/characterize.py end at these events, so change both together.
* The clocks keep their nominal level, so the supply step and sine reach the amplifier alone.

* Step the supply at 1.5 ms, and add a whole number of 1 kHz cycles from 4.5 ms to 6 ms
vsupply_step stepped vdd pwl(0 0 {supply_step} 0 {supply_step+1u} {step})
bsupply_sine supply stepped v = (time > {supply_sine} && time < {common_sine})
+ ? {amplitude}*sin(2*pi*{frequency}*(time - {supply_sine})) : 0

* Step the common mode at 3 ms, and add 1 kHz cycles from 6 ms to the end
vcommon_step shift_step 0 pwl(0 0 {common_step} 0 {common_step+1u} {step})
bcommon_sine shift shift_step v = time > {common_sine} ? {amplitude}*sin(2*pi*{frequency}*(time - {common_sine})) : 0
vsig sig shift {common}
rsource sig inp 10k

* Move the reference with the common mode, so that out stays at mid-supply
efollow follow 0 shift 0 {100/99}
xref ref follow midref gain=100 common={common}
xnetwork out inn ref 0 gain100
cload out 0 20p

xdut inp inn out phi1 phi1_b phi2 phi2_b supply 0 crisp_chop
.nodeset v(out)={vdd/2} v(inn)={common}

.control
set num_threads=1
set rail_core = xdut.xcore
save v(phi1) v(supply) v(sig) v(out) v(xdut.xcore.tail) v(xdut.xcore.sourcep) v(xdut.xcore.sourcen) v(xdut.xcore.ntail) v(xdut.xcore.nsourcep) v(xdut.xcore.nsourcen) v(vdd)
tran 20n $&stop_s
.include rail_check.sp

* Write the waveform for the windows
let clock = v(phi1)
let supply = v(supply)
let common = v(sig)
let out = v(out)
set wr_singlescale
set wr_vecnames
option numdgt=15
wrdata rejection.txt clock supply common out
.endc
.end
