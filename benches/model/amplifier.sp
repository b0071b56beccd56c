crisp-chop model, closed-loop levels and wideband noise, choppers frozen in phase 1
.include ../../spice/crisp_chop.sp
.param phase=1
.include ../frozen.sp
.include ../network.sp
.include ../common.sp

* Converge every operating point more tightly than the default
* At reltol=1e-3 two held runs at slow_cold landed on solutions whose gm3 differed by 0.3 %,
* and at 1e-5 the slow_cold sweeps fell back to the transient solve.
.option reltol=1e-4

* Keep these three kit instances, in this order, the same as in held.sp
xdut inp inn out phi1 phi1_b phi2 phi2_b vdd 0 crisp_chop
xnetwork out tap ref 0 gain100
xprobe probe probe_tap probe_ref 0 gain10

* Input
* The source resistor is kept noiseless so that the figure is the amplifier's own.
vsig sig 0 dc 0.3 ac 1
rsource sig inp 10k noisy=0

* Gain 100 network, loop closed at DC and broken at inn for the noise analysis
xref ref 0 midref gain=100 common=0.3
cload out 0 20p
lbreak tap inn 1e12
cinject inn 0 1e6

* Gain 10 network alone across its levels in the settling bench
vprobe probe 0 {vdd/2}
xprobe_ref probe_ref 0 midref gain=10 common=0.3

.control
set num_threads=1
set rail_core = xdut.xcore

* Check the operating point
op
.include ../rail_check.sp

* Report the levels that the held decks start from
let inp_v = v(inp)
let inn_v = v(inn)
let n1_v = v(xdut.n1)
let out_v = v(out)
let integrator_v = v(xdut.xint.output)
let intp_v = v(xdut.intp)
let intn_v = v(xdut.intn)
print inp_v
print inn_v
print n1_v
print out_v
print integrator_v
print intp_v
print intn_v

* Scale the gain 10 network to its nominal 1 Mohm
let network = (v(probe) - v(probe_ref))/(-i(vprobe))/1e6
print network

* Record every device's share of the output noise at 20 kHz
reset
noise v(out) vsig lin 1 20k 20k 1
print all > amplifier_noise.txt
.endc
.end
