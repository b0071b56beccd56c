crisp-chop unity-gain buffer loop, choppers frozen in phase {phase}
.include ../spice/crisp_chop.sp
.param phase=1
.include frozen.sp

* Supply and input
.include common.sp
vsig sig 0 {input_common}
rsource sig inp 10k

* Load the output, and feed it back to inn through a series test voltage and a shunt test current
cload out 0 20p
vinject inn out dc 0 ac 1
iinject 0 inn dc 0 ac 0

xdut inp inn out phi1 phi1_b phi2 phi2_b vdd 0 crisp_chop
.nodeset v(out)={input_common} v(inn)={input_common}

.control
set num_threads=1
set rail_core = xdut.xcore

* Check the operating point, then reset before every analysis,
* because an operating point solved from an earlier one can land on a false solution
op
.include rail_check.sp

* Report the output level
echo "out_v = $&v(out)"

* Inject a voltage, then a current
reset
ac dec 20 1 1g
reset
alter @vinject[acmag] = 0
alter @iinject[acmag] = 1
ac dec 20 1 1g

* Combine both injections into the loop gain
let voltage_ratio = -ac1.v(out)/ac1.v(inn)
let current_ratio = ac2.vinject#branch/(1 - ac2.vinject#branch)
let loop = (voltage_ratio*current_ratio - 1)/(voltage_ratio + current_ratio + 2)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)

* Find the unity crossing and the phase there
* Start each from a value it cannot take, because a failed meas keeps the old value.
let unity = 0
let phase_unity = 1e9
meas ac unity when loop_db=0 fall=last
if unity > 0
  meas ac phase_unity find loop_phase at=unity
  if abs(phase_unity) < 1e9
    let ugf_khz = unity/1e3
    let pm_deg = 180 + phase_unity
    echo "ugf_khz = $&ugf_khz"
    echo "pm_deg = $&pm_deg"
  else
    echo "error: the loop phase at the unity crossing was not found"
  end
else
  echo "error: the loop gain has no unity crossing in the sweep"
end
.endc
.end
