crisp-chop chopped-path input noise estimate, choppers frozen in phase 1
.include ../spice/crisp_chop.sp
.param phase=1
.include frozen.sp
.include network.sp

* Supply and input
* The source resistor is kept noiseless so that the figure is the amplifier's own.
.include common.sp
vsig sig 0 dc 0.3 ac 1
rsource sig inp 10k noisy=0

* Gain 100 network as the load, loop broken at inn
xref ref 0 midref gain=100 common=0.3
xnetwork out tap ref 0 gain100
cload out 0 20p
lbreak tap inn 1e12
cinject inn 0 1e6

xdut inp inn out phi1 phi1_b phi2 phi2_b vdd 0 crisp_chop

* Degeneration resistor copy at the same bias, for its thermal noise
* It repeats the size of xdegp in gm_stage, because ngspice gives that body no noise of its own.
* The NMOS pair is off at 0.3 V, so its two degeneration bodies carry no current and add nothing.
vcopy copy 0 0.05
xcopy copy 0 0 sky130_fd_pr__res_xhigh_po w=1.41 l=24.8

.control
set num_threads=1
set rail_core = xdut.xcore

* Check the operating point, then reset before the analysis,
* because an operating point solved from an earlier one can land on a false solution
op
.include rail_check.sp

option numdgt=12
let degeneration_ohm = -0.05/i(vcopy)
echo "degeneration_ohm = $&degeneration_ohm" > noise.txt

* Record every device's share of the gm-stage output noise at 20 kHz
reset
noise v(xdut.stagep, xdut.stagen) vsig lin 1 20k 20k 1
print all >> noise.txt
let frozen_nv = inoise_spectrum*1e9
echo "frozen_nv = $&frozen_nv"
.endc
.end
