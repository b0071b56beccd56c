crisp-chop model, capacitance that chop_out swaps on each gm stage output
.include ../../spice/bias.sp
.include ../../spice/chop_core.sp
.include ../../spice/chop_out.sp
.param phase=1
.include ../frozen.sp
.include ../common.sp

* Converge the operating point as tightly as the held decks do
.option reltol=1e-4

xbias vdd 0 pbias vcm vcn vcp vsw bias
xcore inp inn stagep stagen phi1 phi1_b phi2 phi2_b vdd 0 pbias vcn vcp vcm vsw chop_core
xchop stagen stagep int int 0 vdd 0 vdd vdd 0 chop_out

* Inputs at the amplifier's closed-loop levels
vinp inp 0 {inp_v}
vinn inn 0 {inn_v}

* The top-level wire to chop_out is not drawn yet, so it keeps its estimate
cwire_stagep stagep 0 15f
cwire_stagen stagen 0 15f

* Hold the outputs level with each other and drive them apart, leaving their common mode to the stage
* Holding the common mode as well would fight the stage's own common-mode loop, which a seed's
* mismatch then drives to its limit.
vdrive stagep stagen dc 0 ac 0
vlevel int 0 {(intp_v + intn_v)/2}

.control
set num_threads=1
set rail_core = xcore

* Check the operating point
op
.include ../rail_check.sp

* Read the capacitance at 100 kHz and the resistance at 10 Hz
reset
alter @vdrive[acmag] = 1
ac dec 1 10 100k
let omega = 2*pi*real(frequency[4])
let admittance = -i(vdrive)
let cp = 2*imag(admittance[4])/omega
let r3_copy = 1/real(admittance[0])
print cp
print r3_copy
.endc
.end
