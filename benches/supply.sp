crisp-chop supply current, gain 100, chopping
.include ../spice/crisp_chop.sp
.include clocks.sp
.include network.sp

* Supply and input
.include common.sp
vsig sig 0 {input_common}
rsource sig inp 10k

* Gain 100 around mid-supply
xref ref 0 midref gain=100 common={input_common}
xnetwork out inn ref 0 gain100
cload out 0 20p

xdut inp inn out phi1 phi1_b phi2 phi2_b vdd 0 crisp_chop
.nodeset v(out)={vdd/2} v(inn)={input_common}

.control
set num_threads=1
set rail_core = xdut.xcore

* Keep only what the figures and the checks need
save i(vdd) v(xdut.xcore.tail) v(xdut.xcore.sourcep) v(xdut.xcore.sourcen) v(xdut.xcore.ntail) v(xdut.xcore.nsourcep) v(xdut.xcore.nsourcen) v(vdd)
tran 20n 300u

* Refuse a false operating point
.include rail_check.sp

* Average over the last four whole chop periods
meas tran isupply avg i(vdd) from=100u to=300u
let iq = -isupply*1e6
echo "iq_ua = $&iq"
.endc
.end
