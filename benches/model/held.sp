* Amplifier held at its closed-loop levels, choppers frozen in phase 1
.include ../../spice/crisp_chop.sp
.param phase=1
.include ../frozen.sp
.include ../network.sp
.include ../common.sp

* Converge every operating point more tightly than the default
* At reltol=1e-3 two held runs at slow_cold landed on solutions whose gm3 differed by 0.3 %,
* and at 1e-5 the slow_cold sweeps fell back to the transient solve.
.option reltol=1e-4

* Instantiate the kit devices exactly as the amplifier deck does
* A seed's mismatch draws for the amplifier depend on every device in the netlist, so a deck
* that adds or leaves out one would hold nodes at levels that its amplifier does not have.
* The networks are shorted on ref, because the output's own figures must not carry their load.
xdut inp inn out phi1 phi1_b phi2 phi2_b vdd 0 crisp_chop
xnetwork ref ref ref 0 gain100
xprobe ref ref ref 0 gain10
xref ref 0 midref gain=100 common=0.3

* Inputs from a common-mode and a differential source
vcommon common 0 dc {(inp_v + inn_v)/2} ac 0
vdiff diff 0 dc {inp_v - inn_v} ac 0
eplus inp common diff 0 0.5
eminus inn common diff 0 -0.5

* Hold n1, the output, the integrator output and the integrator inputs
vhold_n1 xdut.n1 0 dc {n1_v} ac 0
vhold_out out 0 dc {out_v} ac 0
vhold_integrator xdut.xint.output 0 dc {integrator_v} ac 0
vhold_intp xdut.intp 0 dc {intp_v} ac 0
vhold_intn xdut.intn 0 dc {intn_v} ac 0
