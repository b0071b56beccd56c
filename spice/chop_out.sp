* Output chopper
.subckt chop_out stagep stagen intp intn phi1 phi1_b phi2 phi2_b vdd vss

* straight in phase 1
xn1p intp phi1 stagep vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch, keeps Cp and dQ small
xp1p intp phi1_b stagep vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches the NMOS charge, off at the 0.4 V common mode
xn1n intn phi1 stagen vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xn1p
xp1n intn phi1_b stagen vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xp1p

* crossed in phase 2
xn2p intn phi2 stagep vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xn1p
xp2p intn phi2_b stagep vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xp1p
xn2n intp phi2 stagen vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xn1p
xp2n intp phi2_b stagen vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xp1p
.ends chop_out
