crisp-chop gm-stage output capacitance switched by chop_out
.include ../spice/bias.sp
.include ../spice/chop_core.sp
.include ../spice/chop_out.sp

* Supply, input and the integrator's input level
.include common.sp
vsig sig 0 0.3
rsource sig inp 10k
rinn sig inn 10k
vintegrator intp 0 0.56
rintegrator intp intn 1

* Hold the input chopper in phase 1 and chop_out open in both phases, so that only the stage side is seen
vcore1 core1 0 {vdd}
vcore1b core1_b 0 0
vcore2 core2 0 0
vcore2b core2_b 0 {vdd}
vphi1 phi1 0 0
vphi1b phi1_b 0 {vdd}
vphi2 phi2 0 0
vphi2b phi2_b 0 {vdd}

xbias vdd 0 pbias vcm vcn vcp vsw bias
xcore inp inn stagep stagen core1 core1_b core2 core2_b vdd 0 pbias vcn vcp vcm vsw chop_core
xchop stagen stagep intp intn phi1 phi1_b phi2 phi2_b vdd 0 chop_out

* The top-level wire to chop_out is not drawn yet, so it keeps its estimate
cwire_stagep stagep 0 15f
cwire_stagen stagen 0 15f

* Drive the outputs differentially, as a chop_out swap does
* A common-mode probe would also excite the common-mode loop, whose response then reads as capacitance.
iprobep 0 stagep dc 0 ac 1
iproben stagen 0 dc 0 ac 1

.control
set num_threads=1
set rail_core = xcore

* Check the operating point, then reset before the analysis,
* because an operating point solved from an earlier one can land on a false solution
op
.include rail_check.sp
echo "stage_v = $&v(stagep)"

* Read the capacitance from the admittance at 100 kHz
reset
ac lin 1 100k 100k
let admittance = 1/v(stagep)
let cp_ff = imag(admittance)/(2*pi*100e3)*1e15
if cp_ff < 0
  echo "error: the output admittance is inductive, so it gives no capacitance"
  quit
end
let r3_mohm = 1/(4*20e3*cp_ff*1e-15)/1e6
echo "cp_ff = $&cp_ff"
echo "r3_limit_mohm = $&r3_mohm"
.endc
.end
