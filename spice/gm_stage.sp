* Chopped gm stage
.subckt gm_stage gatep gaten outp outn vdd vss pbias vcn vcm cmfb nload

* tail
xtail tail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ six bias units, 3 uA

* degeneration
xdegp tail sourcep vdd sky130_fd_pr__res_xhigh_po w=0.35 l=5 $ about 30 kohm, gm3 = gm / (1 + gm Rs) near 14 uS
xdegn tail sourcen vdd sky130_fd_pr__res_xhigh_po w=0.35 l=5 $ matches xdegp

* pair
xpairp drainp gatep sourcep vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ weak inversion, L=4 doubles ro for gm3 R3 at fast_hot
xpairn drainn gaten sourcen vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ matches xpairp

* PMOS cascodes
xcascp outn vss drainp vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=8 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ L=8 keeps gm ro above 100 with the 0.26 V left at fast_hot
xcascn outp vss drainn vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=8 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ matches xcascp

* NMOS cascoded loads
xncascp outn vcn loadp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low Vt leaves the load 0.2 V under vcn, larger sizes raise Cp
xncascn outp vcn loadn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xncascp
xloadp loadp nload vss vss sky130_fd_pr__nfet_01v8 w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ three times the CMFB diode, wide for a low Vdsat under the cascode
xloadn loadn nload vss vss sky130_fd_pr__nfet_01v8 w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ matches xloadp

* common-mode feedback
xcmtaila cmtaila pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one bias unit
xcmtailb cmtailb pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one bias unit
xsensep vss outp cmtaila vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ smallest gate on the outputs keeps Cp low
xrefa cmfb vcm cmtaila vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xsensep
xsensen vss outn cmtailb vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xsensep
xrefb cmfb vcm cmtailb vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xrefa
xcmdiode cmfb cmfb vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 0.5 uA at balance sets 1.5 uA in each load

* Seed every internal node, because res_xhigh_po's voltage coefficient lets the
* operating-point search settle on a false solution far outside the rails.
.nodeset v(tail)=1.0 v(sourcep)=0.95 v(sourcen)=0.95 v(drainp)=0.75 v(drainn)=0.75
.nodeset v(outp)=0.4 v(outn)=0.4 v(loadp)=0.22 v(loadn)=0.22 v(cmtaila)=1.05 v(cmtailb)=1.05
.nodeset v(cmfb)=0.6 v(nload)=0.6
.ends gm_stage
