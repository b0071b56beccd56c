* Input stage
.subckt input_stage inp inn n1 vdd vss pbias

* tail
xtail tail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ six bias units, 3 uA

* pair
xinp n1 inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=4 ad=58 as=58 pd=400.58 ps=400.58 $ 800 um2 for 0.55 mV sigma, gm/Id near 19
xinn mirror inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=4 ad=58 as=58 pd=400.58 ps=400.58 $ matches xinp

* mirror load
xdiode mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ long L keeps its gm and offset share low, Vgs leaves the pair 0.2 V
xmirror n1 mirror vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches xdiode

* Seed the operating point
.nodeset v(tail)=0.9 v(mirror)=0.58 v(n1)=0.54
.ends input_stage
