crisp-chop bias start-up
.include ../spice/bias.sp
.param ramp=1u
.csparam ramp_s={ramp}

* Load the outputs as the blocks do
.subckt block_loads vdd pbias vcm vcn
xinput_tail 0 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xoutput_source 0 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xgm_tail 0 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xintegrator_tail 0 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
cwire pbias 0 200f

* Copy the CMFB tails and reference pair
xcm_tail_a cm_tail_a pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcm_tail_b cm_tail_b pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcm_ref_a nload vcm cm_tail_a vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcm_ref_b nload vcm cm_tail_b vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcm_diode nload nload 0 0 sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 1 uA from both tails sets 1.5 uA in each load

* Stack the NMOS cascodes on their loads
xcascode_p vdd vcn load_p 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcascode_n vdd vcn load_n 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload_p load_p nload 0 0 sky130_fd_pr__nfet_01v8 w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xload_n load_n nload 0 0 sky130_fd_pr__nfet_01v8 w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58

* Sense a unit copy
xcopy sense pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
vsense sense 0 0
.ends block_loads

* Ramp the supply
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vbias vdd vdd_bias 0
xbias vdd_bias 0 pbias vcm vcn bias
xloads vdd pbias vcm vcn block_loads

* Hold a second copy in its working state
* The working current is taken from this copy, not from the end of the ramp, so a reference stuck at zero
* current cannot pass as settled. The nodeset finds the working state even with the start-up removed.
vdd_work vdd_work 0 {vdd}
vbias_work vdd_work vdd_work_bias 0
xbias_work vdd_work_bias 0 pbias_work vcm_work vcn_work bias
xloads_work vdd_work pbias_work vcm_work vcn_work block_loads
.nodeset v(pbias_work)={vdd-0.7} v(vcn_work)=0.7 v(vcm_work)=0.4

* Run 300 us past the end of the ramp
.tran 0.1u {ramp+300u} 0 0.5u

.control
set num_threads=1
run

* Report the working state
let last = length(time) - 1
let iwork_ua = v.xloads_work.vsense#branch[last]*1e6
let iq_bias_ua = vbias_work#branch[last]*1e6
let pbias_v = v(pbias_work)[last]
let vcm_v = v(vcm_work)[last]
let vcn_v = v(vcn_work)[last]
let load_vds_v = v(xloads_work.load_p)[last]
echo "iwork_ua = $&iwork_ua"
echo "iq_bias_ua = $&iq_bias_ua"
echo "pbias_v = $&pbias_v"
echo "vcm_v = $&vcm_v"
echo "vcn_v = $&vcn_v"
echo "load_vds_v = $&load_vds_v"

* Find when the ramped copy last left the 1 % band
let band = abs(v.xloads.vsense#branch*1e6 - iwork_ua)/iwork_ua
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
