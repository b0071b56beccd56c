crisp-chop supply current, gain 100, chopping
.include ../spice/crisp_chop.sp
.include clocks.sp
.include network.sp
.param common=0.3

* Supply and input
vdd vdd 0 {vdd}
vsig sig 0 {common}
rsource sig inp 10k

* Gain 100 around mid-supply
vref ref 0 {common - (vdd/2 - common)/99}
xnetwork out inn ref 0 gain100
cload out 0 20p

xdut inp inn out phi1 phi1_b phi2 phi2_b vdd 0 crisp_chop
.nodeset v(out)={vdd/2} v(inn)={common}

.control
set num_threads=1

* Keep only what the figures and the checks need
save i(vdd) v(xdut.xcore.sourcep) v(xdut.xcore.sourcen) v(vdd)
tran 20n 300u

* Refuse a false operating point
if abs(v(xdut.xcore.sourcep)[0]) > v(vdd)[0] or abs(v(xdut.xcore.sourcen)[0]) > v(vdd)[0]
  echo "error: the gm stage operating point lies outside the rails"
  quit
end

* Average over the last four whole chop periods
meas tran isupply avg i(vdd) from=100u to=300u
let iq = -isupply*1e6
echo "iq_ua = $&iq"
.endc
.end
