crisp-chop bias start-up
.include ../spice/crisp_chop.sp
.include frozen.sp
.include network.sp
.param ramp=1u phase=1
.csparam ramp_s={ramp}

* Ramp a separate supply under one amplifier in gain 100
vramp vdd_ramp 0 pwl(0 0 {ramp} {vdd})
vsig sig 0 0.3
rsource sig inp 10k
xref ref 0 midref gain=100 common=0.3
xnetwork out inn ref 0 gain100
cload out 0 20p
xdut inp inn out phi1 phi1_b phi2 phi2_b vdd_ramp 0 crisp_chop

* Hold a second amplifier on the steady supply
* The working current is taken from this copy, not from the end of the ramp, so a reference stuck at zero
* current cannot pass as settled.
.include common.sp
rsource_work sig inp_work 10k
xref_work ref_work 0 midref gain=100 common=0.3
xnetwork_work out_work inn_work ref_work 0 gain100
cload_work out_work 0 20p
xwork inp_work inn_work out_work phi1 phi1_b phi2 phi2_b vdd 0 crisp_chop

* Sense each reference through a copy of its unit device
xsense sense xdut.pbias vdd_ramp vdd_ramp sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
vsense sense 0 0
xsense_work sense_work xwork.pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
vsense_work sense_work 0 0

* Run 300 us past the end of the ramp
.tran 0.1u {ramp+300u} 0 0.5u

.control
set num_threads=1
save vsense#branch vsense_work#branch v(xwork.pbias) v(xwork.vcm) v(xwork.vcn) v(xwork.vcp) vdd#branch
run

* Report the working state
let last = length(time) - 1
let iwork_ua = vsense_work#branch[last]*1e6
let iq_ua = -vdd#branch[last]*1e6
let pbias_v = v(xwork.pbias)[last]
let vcm_v = v(xwork.vcm)[last]
let vcn_v = v(xwork.vcn)[last]
let vcp_v = v(xwork.vcp)[last]
echo "iwork_ua = $&iwork_ua"
echo "iq_ua = $&iq_ua"
echo "pbias_v = $&pbias_v"
echo "vcm_v = $&vcm_v"
echo "vcn_v = $&vcn_v"
echo "vcp_v = $&vcp_v"

* Find when the ramped copy last left the 1 % band
let band = abs(vsense#branch*1e6 - iwork_ua)/iwork_ua
let band_end = band[last]
if iwork_ua < 0.25 or iwork_ua > 1
  echo "error: working-state current $&iwork_ua uA is outside 0.25 to 1 uA"
else
  if band_end > 0.01
    echo "error: the ramped reference ends $&band_end away from its working current"
  else
    meas tran t_settle when band=0.01 cross=last
    let start_us = (t_settle - $&ramp_s)*1e6

    * Count a reference that settles inside a slow ramp as 0
    if start_us < 0
      let start_us = 0
    end
    echo "start_us = $&start_us"
  end
end
.endc
.end
