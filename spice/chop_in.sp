* Input chopper
.subckt chop_in inp inn gatep gaten phi1 phi1_b phi2 phi2_b vdd vss

* straight in phase 1
xn1p gatep phi1 inp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch, charge near 0.5 fC per edge
xp1p gatep phi1_b inp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches the NMOS charge, off at 0.3 V common mode
xn1n gaten phi1 inn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xn1p
xp1n gaten phi1_b inn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xp1p

* crossed in phase 2
xn2p gaten phi2 inp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xn1p
xp2p gaten phi2_b inp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xp1p
xn2n gatep phi2 inn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xn1p
xp2n gatep phi2_b inn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xp1p

* Seed the operating point
.nodeset v(gatep)=0.3 v(gaten)=0.3
.ends chop_in
