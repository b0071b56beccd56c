crisp-chop input offset, gain 100, chopping
.include ../spice/crisp_chop.sp
.include clocks.sp
.include network.sp
.option reltol=1e-5
.param common=0.3

* Supply and input
.include common.sp
vsig sig 0 {common}
rsource sig inp 10k

* Gain 100 around mid-supply
xref ref 0 midref gain=100 common={common}
xnetwork out inn ref 0 gain100
cload out 0 20p

xdut inp inn out phi1 phi1_b phi2 phi2_b vdd 0 crisp_chop
.nodeset v(out)={vdd/2} v(inn)={common}

.control
set num_threads=1

* Keep only what the figures and the checks need
save v(phi1) v(sig) v(inn) v(out) v(xdut.xcore.sourcep) v(xdut.xcore.sourcen) v(vdd)
tran 20n 2m

* Refuse a false operating point
let sourcep = v(xdut.xcore.sourcep)[0]
let sourcen = v(xdut.xcore.sourcen)[0]
.include rail_check.sp

* Write the waveform for the period averages
let clock = v(phi1)
let vid = v(sig) - v(inn)
let out = v(out)
set wr_singlescale
set wr_vecnames
option numdgt=15
wrdata offset.txt clock vid out
.endc
.end
