* Chopped gm stage
.subckt gm_stage gatep gaten outp outn vdd vss pbias vcn vcm cmfb nload

* tail
xtail tail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ six bias units, 3 uA

* degeneration
xdegp tail sourcep vdd sky130_fd_pr__res_xhigh_po w=0.35 l=5 $ about 30 kohm, gm3 = gm / (1 + gm Rs) near 14 uS
xdegn tail sourcen vdd sky130_fd_pr__res_xhigh_po w=0.35 l=5 $ matches xdegp

* pair
xpairp drainp gatep sourcep vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ weak inversion, its offset only sets ripple
xpairn drainn gaten sourcen vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matches xpairp

* PMOS cascodes
xcascp outn vss drainp vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ lifts gm3 R3 above the pair's own gm ro, W=12 trades pair headroom against Cp
xcascn outp vss drainn vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ matches xcascp

* NMOS cascoded loads
xncascp outn vcn loadp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low Vt leaves the load 0.2 V under vcn, small gate keeps Cp low
xncascn outp vcn loadn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xncascp
xloadp loadp nload vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ three times the CMFB diode, long L for output resistance
xloadn loadn nload vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ matches xloadp

* common-mode feedback
xcmtaila cmtaila pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one bias unit
xcmtailb cmtailb pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one bias unit
xsensep vss outp cmtaila vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ smallest gate on the outputs keeps Cp low
xrefa cmfb vcm cmtaila vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xsensep
xsensen vss outn cmtailb vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xsensep
xrefb cmfb vcm cmtailb vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xrefa
xcmdiode cmfb cmfb vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.5 uA at balance sets 1.5 uA in each load

* Seed every internal node, because res_xhigh_po's voltage coefficient lets the
* operating-point search settle on a false solution far outside the rails.
.nodeset v(tail)=1.0 v(sourcep)=0.95 v(sourcen)=0.95 v(drainp)=0.75 v(drainn)=0.75
.nodeset v(outp)=0.4 v(outn)=0.4 v(loadp)=0.22 v(loadn)=0.22 v(cmtaila)=1.05 v(cmtailb)=1.05
.nodeset v(cmfb)=0.6 v(nload)=0.6
.ends gm_stage
