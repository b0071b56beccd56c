crisp-chop closed-loop gain 100, chopping, two input levels
.include ../spice/crisp_chop.sp
.include clocks.sp
.include network.sp
.option reltol=1e-5

* Supply and input levels 2 mV apart
.include common.sp
vsig sig 0 pwl(0 {input_common-1m} 500u {input_common-1m} 500.1u {input_common+1m})
rsource sig inp 10k

* Gain 100 around mid-supply
xref ref 0 midref gain=100 common={input_common}
xnetwork out inn ref 0 gain100
cload out 0 20p

xdut inp inn out phi1 phi1_b phi2 phi2_b vdd 0 crisp_chop
.nodeset v(out)={vdd/2-0.1} v(inn)={input_common-1m}

.control
set num_threads=1
set rail_core = xdut.xcore

* Keep only what the figures and the checks need
save v(phi1) v(sig) v(out) v(xdut.xcore.tail) v(xdut.xcore.sourcep) v(xdut.xcore.sourcen) v(xdut.xcore.ntail) v(xdut.xcore.nsourcep) v(xdut.xcore.nsourcen) v(vdd)
tran 20n 1.8m

* Refuse a false operating point
.include rail_check.sp

* Write the waveform for the period averages
let clock = v(phi1)
let vin = v(sig)
let out = v(out)
set wr_singlescale
set wr_vecnames
option numdgt=15
wrdata gain100.txt clock vin out
.endc
.end
