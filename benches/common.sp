* Bench supply and mid-supply reference

vdd vdd 0 {vdd}

* Reference that centres the output at vdd/2 for an input at {common} in gain {gain}
.subckt midref ref vss gain=100 common=0.3
vref ref vss {common - (vdd/2 - common)/(gain - 1)}
.ends midref
