crisp-chop gm-stage common-mode loop, choppers frozen in phase 1, on the schematic of chop_in and gm_stage
.include ../spice/bias.sp
.include ../spice/input_stage.sp
.include ../spice/output_stage.sp
.include ../spice/chop_in.sp
.include ../spice/gm_stage.sp
.include ../spice/chop_out.sp
.include ../spice/integrator.sp
.include ../spice/wire_loads.sp
.param phase=1
.include frozen.sp
.include network.sp

* Supply and input
.include common.sp
vss vss 0 0
vsig sig 0 0.3
rsource sig inp 10k

* Gain 100 around mid-supply
xref ref 0 midref gain=100 common=0.3
xnetwork out inn ref 0 gain100
cload out 0 20p

* Chopper core with its common-mode loop brought out
.subckt core_open inp inn outp outn phi1 phi1_b phi2 phi2_b vdd vss pbias vcn vcp vcm vsw cmfb nload
xchop inp inn gatep gaten phi1 phi1_b phi2 phi2_b vdd vss chop_in
xstage gatep gaten outp outn vdd vss pbias vcn vcp vcm vsw cmfb nload tail sourcep sourcen foldp foldn ntail nsourcep nsourcen gm_stage
.ends core_open

* Amplifier as in crisp_chop, with the common-mode loop opened
xbias vdd vss pbias vcm vcn vcp vsw bias
xinput inp inn n1 vdd vss pbias vsw input_stage
xoutput n1 out vdd vss pbias output_stage
xcore inp inn stagep stagen phi1 phi1_b phi2 phi2_b vdd vss pbias vcn vcp vcm vsw cmfb nload core_open
xchop stagen stagep intp intn phi1 phi1_b phi2 phi2_b vdd vss chop_out
xint intp intn intn n1 vdd vss pbias integrator

* Series voltage and shunt current injection at the load gates
vinject nload cmfb dc 0 ac 1
iinject 0 nload dc 0 ac 0

.control
set num_threads=1
set rail_core = xcore

* Check the operating point, then reset before the analysis,
* because an operating point solved from an earlier one can land on a false solution
op
.include rail_check.sp

let common_mode = (v(stagep) + v(stagen))/2
echo "common_mode_v = $&common_mode"

* Inject a voltage, then a current
reset
ac dec 20 1 1g
reset
alter @vinject[acmag] = 0
alter @iinject[acmag] = 1
ac dec 20 1 1g

* Combine both injections into the loop gain
let voltage_ratio = -ac1.v(cmfb)/ac1.v(nload)
let current_ratio = ac2.vinject#branch/(1 - ac2.vinject#branch)
let loop = (voltage_ratio*current_ratio - 1)/(voltage_ratio + current_ratio + 2)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac dc_loop_db find loop_db at=1
meas ac unity when loop_db=0 fall=last
meas ac phase_unity find loop_phase at=unity
let unity_khz = unity/1e3
let pm_deg = 180 + phase_unity
echo "unity_khz = $&unity_khz"
echo "pm_deg = $&pm_deg"
.endc
.end
