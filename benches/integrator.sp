crisp-chop integrator loop and output range, choppers frozen in phase 1
.include ../spice/bias.sp
.include ../spice/input_stage.sp
.include ../spice/output_stage.sp
.include ../spice/chop_core.sp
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

* Amplifier as in crisp_chop, with a wideband offset source and the integrator loop opened
xbias vdd vss pbias vcm vcn vcp vsw bias
voffset inp inp_stage 0
xinput inp_stage inn n1 vdd vss pbias vsw input_stage
xoutput n1 out vdd vss pbias output_stage
xcore inp inn stagep stagen phi1 phi1_b phi2 phi2_b vdd vss pbias vcn vcp vcm vsw chop_core
xchop stagen stagep intp intn phi1 phi1_b phi2 phi2_b vdd vss chop_out
xint intp minus intn n1 vdd vss pbias integrator

* Series voltage and shunt current injection at the inverting input
vinject minus intn dc 0 ac 1
iinject 0 minus dc 0 ac 0

.control
set num_threads=1
set rail_core = xcore

* Check the operating point, then reset before every analysis,
* because an operating point solved from an earlier one can land on a false solution
op
.include rail_check.sp

echo "n1_v = $&v(n1)"
echo "integrator_v = $&v(xint.output)"

* Inject a voltage, then a current
reset
ac dec 20 1 1g
reset
alter @vinject[acmag] = 0
alter @iinject[acmag] = 1
ac dec 20 1 1g

* Combine both injections into the loop gain
let voltage_ratio = -ac1.v(intn)/ac1.v(minus)
let current_ratio = ac2.vinject#branch/(1 - ac2.vinject#branch)
let loop = (voltage_ratio*current_ratio - 1)/(voltage_ratio + current_ratio + 2)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac unity when loop_db=0 fall=last
meas ac phase_unity find loop_phase at=unity
let unity_mhz = unity/1e6
let pm_deg = 180 + phase_unity
echo "unity_mhz = $&unity_mhz"
echo "pm_deg = $&pm_deg"

* Step the wideband offset that the integrator must cancel, each point solved afresh
* A DC sweep is avoided because its continuation fails near the integrator's limits.
set range_down = 0
set range_up = 0
foreach offset -10m -9m -8m -7m -6m -5m -4m -3m -2m -1m 1m 2m 3m 4m 5m 6m 7m 8m 9m 10m
  reset
  alter voffset = $offset
  op
  let residual = abs(v(inp) - v(inn))
  let swing = v(xint.output) - v(n1)
  let down = -swing
  if residual < 10u
    if swing > $range_up
      set range_up = "$&swing"
    end
    if down > $range_down
      set range_down = "$&down"
    end
  end
end

* Report the swing around n1 over which the input error stays under 10 uV
echo "range_down_v = $range_down"
echo "range_up_v = $range_up"
.endc
.end
