crisp-chop input common-mode range, gain 100, choppers frozen in phase {phase}, slow common-mode ramps
.include ../spice/crisp_chop.sp
.include common.sp
.include frozen.sp
.include network.sp
.option reltol=1e-5
.param phase=1 common=0.3 start={common - 0.1} top={vdd + 0.2} bottom=-0.2 rate=0.25 trim={0.1/99}
.param rise={5m + (top - start)/rate} fall={rise + (top - bottom)/rate} pass={fall + (start - bottom)/rate}
.csparam stop_s={3*pass}

* Hold the common mode at 0.2 V for 5 ms, then ramp it at 0.25 V/s to 0.2 V above vdd, down to 0.2 V below vss
* and back, three times
* Slow ramps stand in for a DC sweep, whose points each needed source stepping and at slow_cold fell
* back on transient operating points. At 100 V/s the loop's lag left an input error of tens of uV.
* The ramps go 0.2 V past both rails, because the rail-to-rail input holds its limits up to both rails;
* the rail check allows the tails and sources 0.1 V beyond the rails.
vshift shift 0 pwl(0 {start-common} 5m {start-common} {rise} {top-common} {fall} {bottom-common} {pass} {start-common}) r=0
vsig sig shift {common}
rsource sig inp 10k

* Move the reference by gain/(gain - 1) of the shift, so that out stays put
* vtrim moves out by -99 times its own value, 0.1 V up in the second pass and down in the third,
* to read the open-loop gain.
efollow follow 0 shift 0 {100/99}
vtrim trimmed follow pwl(0 0 {pass} 0 {pass+1u} {-trim} {2*pass} {-trim} {2*pass+1u} {trim})
xref ref trimmed midref gain=100 common={common}
xnetwork out inn ref 0 gain100
cload out 0 20p

xdut inp inn out phi1 phi1_b phi2 phi2_b vdd 0 crisp_chop
.nodeset v(out)={vdd/2} v(inn)={common}

.control
set num_threads=1
set rail_core = xdut.xcore
save v(sig) v(inn) v(out) v(trimmed) v(follow) v(xdut.xcore.tail) v(xdut.xcore.sourcep) v(xdut.xcore.sourcen) v(xdut.xcore.ntail) v(xdut.xcore.nsourcep) v(xdut.xcore.nsourcen) v(vdd)
tran 1m $&stop_s 0 1m
.include rail_check.sp

* Write the input error for the offset band and the open-loop gain
let common = v(sig)
let vid = v(sig) - v(inn)
let out = v(out)
let trim = v(trimmed) - v(follow)
set wr_singlescale
set wr_vecnames
option numdgt=15
wrdata cmrange.txt common vid out trim
.endc
.end
