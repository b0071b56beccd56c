crisp-chop input chopper on-resistance over the input common mode, phase 1
.include ../spice/chop_in.sp
.include common.sp

* Hold phase 1 on and phase 2 off
vphi1 phi1 0 {vdd}
vphi1b phi1_b 0 0
vphi2 phi2 0 0
vphi2b phi2_b 0 {vdd}

* Drive both inputs at the common mode and each output 1 mV above its input
vinp inp 0 0
einn inn 0 inp 0 1
vgatep gatep inp 1m
vgaten gaten inn 1m

xchop inp inn gatep gaten phi1 phi1_b phi2 phi2_b vdd 0 chop_in

.control
set num_threads=1

* Sweep the common mode from vss to vdd
op
let supply = v(vdd)
dc vinp 0 $&supply 10m

* Take the larger of the two gates' resistance at each point
let ronp = 1m/abs(i(vgatep))
let ronn = 1m/abs(i(vgaten))
let worse = ronn > ronp
let ron = worse*ronn + (1 - worse)*ronp
let ron_max_kohm = vecmax(ron)/1e3
let ron_low_kohm = ron[0]/1e3
echo "ron_max_kohm = $&ron_max_kohm"
echo "ron_ground_kohm = $&ron_low_kohm"
.endc
.end
