* Bench supply, input common mode and mid-supply reference
.param common=0.3 below_vdd=-1

vdd vdd 0 {vdd}

* Input common mode
* A below_vdd of 0 or more sets it from the corner's own vdd and overrides common.
.param input_common={below_vdd >= 0 ? vdd - below_vdd : common}

* Reference that centres the output at vdd/2 for an input at {common} in gain {gain}
.subckt midref ref vss gain=100 common=0.3
vref ref vss {common - (vdd/2 - common)/(gain - 1)}
.ends midref
