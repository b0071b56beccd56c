crisp-chop overload recovery from both rails, gain 10, chopping
.include ../spice/crisp_chop.sp
.include common.sp
.include clocks.sp
.include network.sp
.option reltol=1e-5
.param common=0.3 overdrive=150m

* Drive the output into the top rail from 300 us to 500 us and into the bottom rail from 2.5 ms to 2.7 ms
vsig sig 0 pwl(0 {common} 300u {common} 300.1u {common+overdrive} 500u {common+overdrive} 500.1u {common}
+ 2.5m {common} 2.5001m {common-overdrive} 2.7m {common-overdrive} 2.7001m {common})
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
save v(phi1) v(sig) v(out) v(xdut.xcore.tail) v(xdut.xcore.sourcep) v(xdut.xcore.sourcen) v(xdut.xcore.ntail) v(xdut.xcore.nsourcep) v(xdut.xcore.nsourcen) v(vdd)
tran 20n 4.7m
.include rail_check.sp

* Write the waveform for the recoveries
let clock = v(phi1)
let vin = v(sig)
let out = v(out)
set wr_singlescale
set wr_vecnames
option numdgt=15
wrdata overload.txt clock vin out
.endc
.end
