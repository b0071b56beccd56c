* crisp-chop bias reference
.subckt bias vdd vss pbias

* PMOS mirror
xmp_diode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit source copy, sets pbias for 0.5 uA
xmp_half ngate pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half unit, feeds the diode branch at 0.25 uA

* NMOS pair and resistor
xmn_diode ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ weak inversion at 0.25 uA
xmn_wide pbias ngate nsrc vss sky130_fd_pr__nfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ 8x the diode, density ratio 4 with the 2:1 mirror
xres nsrc vss vss sky130_fd_pr__res_high_po w=0.35 l=110 $ sets 0.5 uA as n*UT*ln(4)/R

* start-up
xmp_pull1 pullmid ngate vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak pull-up, high Vt and long L to limit standing current
xmp_pull2 kick ngate pullmid vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ second half of the weak pull-up
xmn_sense kick ngate vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 2x the diode, outsinks the pull-up at every corner
xmn_kick pbias kick ngate vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls pbias down while the reference is off
.ends bias
