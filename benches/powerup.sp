crisp-chop power-up, gain 10, chopping
.include ../spice/crisp_chop.sp
.include common.sp
.include clocks.sp
.include network.sp
.option reltol=1e-5
.param common=0.3 delay=50u ramp=10u

* Hold the amplifier's supply at 0 for one chop period, then ramp it to vdd
* The period at 0 V gives the chop-period average a whole window before the ramp.
vramp vdd supply pwl(0 {vdd} {delay} {vdd} {delay+ramp} 0)

* Scale the clocks with the ramped supply and leave the phi nodes of clocks.sp unloaded
bclock1 ramped1 0 v = v(clk1)*v(supply)/{vdd}
bclock1b ramped1b 0 v = v(clk1b)*v(supply)/{vdd}
bclock2 ramped2 0 v = v(clk2)*v(supply)/{vdd}
bclock2b ramped2b 0 v = v(clk2b)*v(supply)/{vdd}
rramped1 ramped1 up1 1k
rramped1b ramped1b up1b 1k
rramped2 ramped2 up2 1k
rramped2b ramped2b up2b 1k

* Input and gain 10 around mid-supply
vsig sig 0 {common}
rsource sig inp 10k
xref ref 0 midref gain=10 common={common}
xnetwork out inn ref 0 gain10
cload out 0 20p

xdut inp inn out up1 up1b up2 up2b supply 0 crisp_chop

.control
set num_threads=1
set rail_core = xdut.xcore
save v(clk1) v(supply) v(out) v(xdut.xcore.tail) v(xdut.xcore.sourcep) v(xdut.xcore.sourcen) v(xdut.xcore.ntail) v(xdut.xcore.nsourcep) v(xdut.xcore.nsourcen) v(vdd)
tran 20n 2.5m
.include rail_check.sp

* Write the waveform for the settling
let clock = v(clk1)
let supply = v(supply)
let out = v(out)
set wr_singlescale
set wr_vecnames
option numdgt=15
wrdata powerup.txt clock supply out
.endc
.end
