crisp-chop input offset, gain 100, chopping
.include ../spice/crisp_chop.sp
.include clocks.sp
.include network.sp
.option reltol=1e-5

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
save v(phi1) v(sig) v(inp) v(inn) v(out) v(xdut.xcore.tail) v(xdut.xcore.sourcep) v(xdut.xcore.sourcen) v(xdut.xcore.ntail) v(xdut.xcore.nsourcep) v(xdut.xcore.nsourcen) v(vdd)

* Run for 2 ms, because the doublet's slow tail at slow_cold needs it (doc/offset_window.md).
* Limit the step to 100 ns only. The sources' breakpoints still resolve every clock edge.
tran 100n 2m

* Refuse a false operating point
.include rail_check.sp

* Average the input current over the last 20 whole chop periods
* Start from an impossible 1 A, because a failed meas keeps the old value.
let input_current = (v(sig) - v(inp))/10k
let ibias = 1
meas tran ibias avg input_current from=1m to=2m
if abs(ibias) < 1
  let ibias_pa = ibias*1e12
  echo "ibias_pa = $&ibias_pa"
else
  echo "error: the input bias current measure found nothing"
end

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
