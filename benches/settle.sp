crisp-chop settling, gain 10, 50 mV step, chopping
.include ../spice/crisp_chop.sp
.include clocks.sp
.include network.sp
.option reltol=1e-5

* Supply and a 50 mV step that moves the output from vdd/2 - 0.25 V to vdd/2 + 0.25 V
* A negative input_step gives the falling step, from vdd/2 + 0.25 V to vdd/2 - 0.25 V.
.include common.sp
.param input_step=50m
vsig sig 0 pwl(0 {input_common-input_step/2} 400u {input_common-input_step/2} 400.1u {input_common+input_step/2})
rsource sig inp 10k

* Gain 10 around mid-supply
xref ref 0 midref gain=10 common={input_common}
xnetwork out inn ref 0 gain10
cload out 0 20p

xdut inp inn out phi1 phi1_b phi2 phi2_b vdd 0 crisp_chop
.nodeset v(out)={vdd/2-5*input_step} v(inn)={input_common-input_step/2}

.control
set num_threads=1
set rail_core = xdut.xcore

* Keep only what the figures and the checks need
save v(phi1) v(sig) v(out) v(xdut.xcore.tail) v(xdut.xcore.sourcep) v(xdut.xcore.sourcen) v(xdut.xcore.ntail) v(xdut.xcore.nsourcep) v(xdut.xcore.nsourcen) v(vdd)
tran 20n 2m

* Refuse a false operating point
.include rail_check.sp

* Write the waveform for the period averages
let clock = v(phi1)
let vin = v(sig)
let out = v(out)
set wr_singlescale
set wr_vecnames
option numdgt=15
wrdata settle.txt clock vin out
.endc
.end
