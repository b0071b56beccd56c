* crisp-chop top level
.include bias.sp
.include input_stage.sp
.include output_stage.sp
.include chop_core.sp
.include chop_out.sp
.include integrator.sp

.subckt crisp_chop inp inn out phi1 phi1_b phi2 phi2_b vdd vss
xbias vdd vss pbias vcm vcn vcp vsw bias

* wideband path
xinput inp inn n1 vdd vss pbias vsw input_stage
xoutput n1 out vdd vss pbias output_stage

* chopped path
xcore inp inn stagep stagen phi1 phi1_b phi2 phi2_b vdd vss pbias vcn vcp vcm vsw chop_core
xchop stagen stagep intp intn phi1 phi1_b phi2 phi2_b vdd vss chop_out
xint intp intn intn n1 vdd vss pbias integrator

.include wire_loads.sp
.ends crisp_chop
