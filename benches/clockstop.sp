crisp-chop offset with the clocks stopped, gain 100
.include ../spice/crisp_chop.sp
.include common.sp
.include frozen.sp
.include network.sp
.option reltol=1e-5
.param phase=1 common=0.3

* Input and gain 100 around mid-supply
vsig sig 0 {common}
rsource sig inp 10k
xref ref 0 midref gain=100 common={common}
xnetwork out inn ref 0 gain100
cload out 0 20p

xdut inp inn out phi1 phi1_b phi2 phi2_b vdd 0 crisp_chop
.nodeset v(out)={vdd/2} v(inn)={common}

.control
set num_threads=1
set rail_core = xdut.xcore
op
.include rail_check.sp

* Refer the output's distance from mid-supply to the input
let offset_uv = (v(out) - v(vdd)/2)/100*1e6
let vid_uv = (v(sig) - v(inn))*1e6
echo "clockstop_offset_uv = $&offset_uv"
echo "clockstop: input error across the pins $&vid_uv uV"
.endc
.end
