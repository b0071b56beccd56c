crisp-chop open loop, choppers frozen in phase {phase}
.include ../spice/crisp_chop.sp
.include frozen.sp
.include network.sp

* Supply and input
vdd vdd 0 {vdd}
vsig sig 0 0.3
rsource sig inp 10k

* Gain 100 network as the load, loop broken at inn
vref ref 0 {0.3 - (vdd/2 - 0.3)/99}
xnetwork out tap ref 0 gain100
cload out 0 20p
lbreak tap inn 1e12
cinject inn drive 1e6
vdrive drive 0 dc 0 ac 1

xdut inp inn out phi1 phi1_b phi2 phi2_b vdd 0 crisp_chop

* Holders for n1 and the integrator output, switched in by alter
vsense xdut.n1 held 0
chold held 0 1e-18
cintegrator xdut.xint.output 0 1e-18

.control
set num_threads=1

* Check the operating point, then reset before every analysis,
* because an operating point solved from an earlier one can land on a false solution
op
if abs(v(xdut.xcore.xstage.sourcep)) > v(vdd) or abs(v(xdut.xcore.xstage.sourcen)) > v(vdd)
  echo "error: the gm stage operating point lies outside the rails"
  quit
end

* Report the pairs' headroom
let input_vsd = v(xdut.xinput.tail) - v(xdut.n1)
let gm_vsd = v(xdut.xcore.xstage.sourcep) - v(xdut.xcore.xstage.drainp)
echo "input_vsd_v = $&input_vsd"
echo "gm_vsd_v = $&gm_vsd"
echo "n1_v = $&v(xdut.n1)"
echo "integrator_v = $&v(xdut.xint.output)"

* Sweep the open-loop gain into 20 pF
reset
ac dec 20 0.1 100meg
let gain = -v(out)/v(inn)
let gain_db = db(gain)
let phase = 180/pi*cph(gain)
meas ac ugf when gain_db=0 fall=last
meas ac phase_ugf find phase at=ugf
meas ac dc_gain_db find gain_db at=0.1
let ugf_khz = ugf/1e3
let pm_deg = 180 + phase_ugf
echo "ugf_khz = $&ugf_khz"
echo "pm_deg = $&pm_deg"

* Write the open-loop response for the datasheet
set wr_singlescale
set wr_vecnames
wrdata loop.txt gain_db phase

* Hold n1 and compare the chopped path with the wideband path
reset
alter chold capacitance = 1e3
ac dec 10 1e-5 1meg
let gm3_r3 = mag(v(xdut.intp) - v(xdut.intn))
reset
alter chold capacitance = 1e3
alter cintegrator capacitance = 1e3
ac dec 10 1e-5 1meg
let wide = mag(i(vsense))
let chopped = mag(ac2.vsense#branch - ac3.vsense#branch)
let ratio = chopped/wide
let ratio_low = ratio[0]
let gm3_r3_low = ac2.gm3_r3[0]
echo "gain_ratio = $&ratio_low"
echo "gm3_r3 = $&gm3_r3_low"

* Find fz where the chopped current falls to the wideband current
let unity = ratio - 1
meas ac fz_hz when unity=0 fall=1
.endc
.end
