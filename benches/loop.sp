crisp-chop open loop, choppers frozen in phase {phase}
.include ../spice/crisp_chop.sp
.include frozen.sp
.include network.sp

* Supply and input
.include common.sp
vsig sig 0 {input_common}
rsource sig inp 10k

* Gain 100 network as the load, with a series test voltage at inn
xref ref 0 midref gain=100 common={input_common}
xnetwork out tap ref 0 gain100
cload out 0 20p
vinject tap inn dc 0 ac 1

xdut inp inn out phi1 phi1_b phi2 phi2_b vdd 0 crisp_chop

* Test currents into n1 and the integrator output, for holding them by superposition
itest_n1 0 xdut.n1 dc 0 ac 0
itest_integrator 0 xdut.xint.output dc 0 ac 0

.control
set num_threads=1
set rail_core = xdut.xcore

* Check the operating point, then reset before every analysis,
* because an operating point solved from an earlier one can land on a false solution
op
.include rail_check.sp

* Report the pairs' headroom
let input_vsd = v(xdut.xinput.tail) - v(xdut.xinput.foldr)
let input_vds = v(xdut.xinput.topr) - v(xdut.xinput.ntail)
let gm_vsd = v(xdut.xcore.sourcep) - v(xdut.xcore.foldp)
echo "input_vsd_v = $&input_vsd"
echo "input_vds_v = $&input_vds"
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

* Excite the test voltage, then each test current, on one frequency grid
reset
ac dec 10 1e-5 1meg
reset
alter @vinject[acmag] = 0
alter @itest_n1[acmag] = 1
ac dec 10 1e-5 1meg
reset
alter @vinject[acmag] = 0
alter @itest_integrator[acmag] = 1
ac dec 10 1e-5 1meg

* Hold n1 at zero by superposing the n1 test current
let n1_current = -ac2.v(xdut.n1)/ac3.v(xdut.n1)
let input_held = (ac2.v(inp) - ac2.v(inn)) + n1_current*(ac3.v(inp) - ac3.v(inn))
let stage_held = (ac2.v(xdut.intp) - ac2.v(xdut.intn)) + n1_current*(ac3.v(xdut.intp) - ac3.v(xdut.intn))
let gm3_r3 = mag(stage_held/input_held)
let total = n1_current/input_held

* Hold the integrator output as well, which leaves the wideband current alone
let determinant = ac3.v(xdut.n1)*ac4.v(xdut.xint.output) - ac4.v(xdut.n1)*ac3.v(xdut.xint.output)
let n1_both = (ac4.v(xdut.n1)*ac2.v(xdut.xint.output) - ac2.v(xdut.n1)*ac4.v(xdut.xint.output))/determinant
let integrator_both = (ac2.v(xdut.n1)*ac3.v(xdut.xint.output) - ac3.v(xdut.n1)*ac2.v(xdut.xint.output))/determinant
let input_both = (ac2.v(inp) - ac2.v(inn)) + n1_both*(ac3.v(inp) - ac3.v(inn)) + integrator_both*(ac4.v(inp) - ac4.v(inn))
let wide = n1_both/input_both

* Compare the chopped path with the wideband path at the lowest frequency
let ratio = mag(total - wide)/mag(wide)
let ratio_low = ratio[0]
let gm3_r3_low = gm3_r3[0]
echo "gain_ratio = $&ratio_low"
echo "gm3_r3 = $&gm3_r3_low"

* Find fz where the chopped current falls to the wideband current
let unity = ratio - 1
meas ac fz_hz when unity=0 fall=1
.endc
.end
