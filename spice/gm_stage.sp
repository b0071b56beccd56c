* Chopped gm stage
.subckt gm_stage gatep gaten outp outn vdd vss pbias vcn vcp vcm vsw cmfb nload tail sourcep sourcen foldp foldn ntail nsourcep nsourcen

* PMOS tail
xtail tail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ six bias units, 3 uA

* PMOS degeneration
xdegp tail sourcep vdd sky130_fd_pr__res_xhigh_po w=1.41 l=24.8 $ about 36 kohm, gm3 = gm / (1 + gm Rs) near 12 uS, wide because its mismatch times the 55 mV drop dominated the stage's offset
xdegn tail sourcen vdd sky130_fd_pr__res_xhigh_po w=1.41 l=24.8 $ matches xdegp

* Clamp the degenerated nodes below vss
xclamp_tail vss tail sky130_fd_pr__diode_pw2nd_05v5 area=0.2025 perim=1.8 $ reverse biased in use. It bounds the node below vss, so that no solution can put res_xhigh_po's body past its voltage-coefficient fit
xclamp_sourcep vss sourcep sky130_fd_pr__diode_pw2nd_05v5 area=0.2025 perim=1.8 $ as xclamp_tail
xclamp_sourcen vss sourcen sky130_fd_pr__diode_pw2nd_05v5 area=0.2025 perim=1.8 $ as xclamp_tail
xclamp_ntail vss ntail sky130_fd_pr__diode_pw2nd_05v5 area=0.2025 perim=1.8 $ as xclamp_tail
xclamp_nsourcep vss nsourcep sky130_fd_pr__diode_pw2nd_05v5 area=0.2025 perim=1.8 $ as xclamp_tail
xclamp_nsourcen vss nsourcen sky130_fd_pr__diode_pw2nd_05v5 area=0.2025 perim=1.8 $ as xclamp_tail

* PMOS pair, folded into the sinks
xpairp foldp gatep sourcep vdd sky130_fd_pr__pfet_01v8_lvt w=113 l=11.3 ad=32.77 as=32.77 pd=226.58 ps=226.58 $ 1280 um2 for matching; W/L of 10 puts it in moderate inversion, whose higher Vsg leaves it 0.22 V over the fold node at 0 V in at fast_hot
xpairn foldn gaten sourcen vdd sky130_fd_pr__pfet_01v8_lvt w=113 l=11.3 ad=32.77 as=32.77 pd=226.58 ps=226.58 $ matches xpairp

* Steer the tail to the NMOS pair near vdd
xswitch steer vsw tail vdd sky130_fd_pr__pfet_01v8_lvt w=5.4 l=4 ad=1.566 as=1.566 pd=11.38 ps=11.38 $ same current density at half the tail as the vsw diode, so the tail splits evenly when it sits 0.25 V below vdd
xsteer steer steer vss vss sky130_fd_pr__nfet_01v8 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ takes the switched current, in the 1 um fingers of the NMOS tail and the tracking branch, so that both copy it by finger count
xntail ntail steer vss vss sky130_fd_pr__nfet_01v8 w=18 l=4 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ NMOS tail at 0.75 of the switched current, to keep the current drawn afresh from vdd small. The shorter NMOS degeneration restores gm3
xtrackn ptrack steer vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ a sixth of the switched current into the tracking diode
xtrackd ptrack ptrack vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ tracking diode at its copies' current density
xtrackp topp ptrack vdd vdd sky130_fd_pr__pfet_01v8_lvt w=26 l=8 ad=7.54 as=7.54 pd=52.58 ps=52.58 $ 2.6 times the diode, 0.41 of the switched current against the 0.39 that its NMOS device draws, so the cascodes carry the load's current and a small margin at vdd in (0.12 uA at slow_cold, 0.43 uA at fast_hot). Long for output resistance, and wide enough to stay saturated with 0.26 V across it at slow_cold
xtrackm topn ptrack vdd vdd sky130_fd_pr__pfet_01v8_lvt w=26 l=8 ad=7.54 as=7.54 pd=52.58 ps=52.58 $ matches xtrackp

* NMOS degeneration
xndegp nsourcep ntail vss sky130_fd_pr__res_xhigh_po w=1.41 l=18.6 $ about 27 kohm, shorter than xdegp because the NMOS pair runs on 0.75 of the tail. It holds fz at vdd near 960 Hz at slow_cold, which sets the settling tail there
xndegn nsourcen ntail vss sky130_fd_pr__res_xhigh_po w=1.41 l=18.6 $ matches xndegp

* NMOS pair, folded into the top loads
xnpairp topp gatep nsourcep vss sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ low Vt and weak inversion, so it conducts from about 0.7 V at slow_cold, under where the PMOS pair stops
xnpairn topn gaten nsourcen vss sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches xnpairp

* Fold sinks
xsinkp foldp nload vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=20 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ 1.7 uA deep in strong inversion, so their gm and noise stay low
xsinkn foldn nload vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=20 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ matches xsinkp

* NMOS cascodes
xncascp outn vcn foldp vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds the fold node from 0.27 V at slow_cold to 0.40 V at fast_hot, 30 mV over the sinks' saturation edge
xncascn outp vcn foldn vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xncascp

* PMOS cascoded loads
xloadp topp pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half a bias unit, about 0.22 uA, long for matching because its current error is referred to the input through the degenerated gm3
xloadn topn pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xloadp
xpcascp outn vcp topp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ narrow and long, so that its Vsg lifts the top node and leaves the NMOS pair 0.17 V at vdd in at ff, 1.62 V, 85 C, while the loads keep 0.26 V at slow_cold
xpcascn outp vcp topn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xpcascp

* Common-mode feedback
xcmtaila cmtaila pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one bias unit
xcmtailb cmtailb pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one bias unit
xsensep vss outp cmtaila vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ smallest gate on the outputs keeps Cp low
xrefa cmfb vcm cmtaila vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xsensep
xsensen vss outn cmtailb vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xsensep
xrefb cmfb vcm cmtailb vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xrefa
xcmdiode cmfb cmfb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 0.5 uA at balance sets three times that in each sink

* Seed the operating point
.nodeset v(tail)=0.98 v(sourcep)=0.94 v(sourcen)=0.94 v(foldp)=0.34 v(foldn)=0.34
.nodeset v(outp)=0.56 v(outn)=0.56 v(topp)=1.4 v(topn)=1.4 v(cmtaila)=1.17 v(cmtailb)=1.17
.nodeset v(cmfb)=0.77 v(nload)=0.77 v(ntail)=0 v(nsourcep)=0 v(nsourcen)=0
.ends gm_stage
