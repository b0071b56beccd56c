crisp-chop output swing, gain 10, choppers frozen in phase {phase}, slow input ramps
.include ../spice/crisp_chop.sp
.include common.sp
.include frozen.sp
.include network.sp
.option reltol=1e-5
.param phase=1 common=0.3 reach={(vdd/2 + 0.1)/10}
.csparam stop_s={1m + (3*reach + 2m)/0.02}

* Ramp the ideal output at 0.2 V/s from 20 mV below mid-supply to 0.1 V above vdd, then down to 0.1 V below vss
* Slow ramps stand in for a DC sweep, whose points each needed source stepping and at slow_cold fell
* back on transient operating points, one of them false. At 20 V/s the loop's lag near the rails
* moved both edges about 50 mV inward.
vsig sig 0 pwl(0 {common-2m} 1m {common-2m} {1m+(reach+2m)/0.02} {common+reach} {1m+(3*reach+2m)/0.02} {common-reach})
rsource sig inp 10k

* Gain 10 around mid-supply
xref ref 0 midref gain=10 common={common}
xnetwork out inn ref 0 gain10
cload out 0 20p

xdut inp inn out phi1 phi1_b phi2 phi2_b vdd 0 crisp_chop
.nodeset v(out)={vdd/2} v(inn)={common}

.control
set num_threads=1
set rail_core = xdut.xcore
save v(sig) v(out) v(xdut.xcore.tail) v(xdut.xcore.sourcep) v(xdut.xcore.sourcen) v(xdut.xcore.ntail) v(xdut.xcore.nsourcep) v(xdut.xcore.nsourcen) v(vdd)
tran 1m $&stop_s 0 1m
.include rail_check.sp

* Write the transfer for the gain thresholds
let vin = v(sig)
let out = v(out)
let supply = v(vdd)
set wr_singlescale
set wr_vecnames
option numdgt=15
wrdata swing.txt vin out supply
.endc
.end
