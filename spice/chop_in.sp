* Input chopper
.subckt chop_in inp inn gatep gaten phi1 phi1_b phi2 phi2_b vdd vss

* straight in phase 1
xn1p gatep phi1 inp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low Vt, so the gate conducts from 0 V to vdd; with its PMOS it stays under 28 kohm at ss, 1.62 V, -40 C, about 1.3 fC per edge
xp1p gatep phi1_b inp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ shortest low-Vt PMOS, carries the gate from mid-supply up, where the NMOS fades
xn1n gaten phi1 inn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xn1p
xp1n gaten phi1_b inn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xp1p

* crossed in phase 2
xn2p gaten phi2 inp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xn1p
xp2p gaten phi2_b inp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xp1p
xn2n gatep phi2 inn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xn1p
xp2n gatep phi2_b inn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xp1p

* Seed the operating point
.nodeset v(gatep)=0.3 v(gaten)=0.3
.ends chop_in
