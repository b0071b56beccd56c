* Input stage
.subckt input_stage inp inn n1 vdd vss pbias vsw

* PMOS tail
xtail tail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=4 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ seven bias units, 3.5 uA, so UGF stays above 165 kHz where gm1 dips at slow_cold

* PMOS pair, folded into the bottom mirror
xinp foldr inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=4 ad=58 as=58 pd=400.58 ps=400.58 $ 800 um2 for 0.55 mV sigma, weak inversion; drains on the fold nodes near 0.2 V leave it 0.29 V down to 0 V in at fast_hot
xinn foldl inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=4 ad=58 as=58 pd=400.58 ps=400.58 $ matches xinp

* Steer the tail to the NMOS pair near vdd
xswitch steer vsw tail vdd sky130_fd_pr__pfet_01v8_lvt w=6.25 l=4 ad=1.8125 as=1.8125 pd=13.08 ps=13.08 $ same current density at half the tail as the vsw diode, so the tail splits evenly when it sits 0.25 V below vdd
xsteer steer steer vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ takes the switched current
xntail ntail steer vss vss sky130_fd_pr__nfet_01v8 w=13 l=4 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ NMOS tail at 0.8 of the switched current, because the NMOS pair has the higher gm/Id; this holds gm1 within 7 % from 0 V to vdd
xtrackn ptrack steer vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long, so that it copies 0.073 of the switched current within 3 % at every corner
xtrackd ptrack ptrack vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tracking diode
xtrackl topl ptrack vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14.5 l=4 ad=4.205 as=4.205 pd=29.58 ps=29.58 $ 7.25 times the diode, 0.41 of the switched current against the 0.42 that its NMOS device draws, so each branch keeps 0.43 uA at tt and 0.25 uA at slow_cold at vdd in. Wide for a low Vdsat with 0.2 V across it at slow_cold
xtrackr topr ptrack vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14.5 l=4 ad=4.205 as=4.205 pd=29.58 ps=29.58 $ matches xtrackl

* NMOS pair, folded into the top sources
xninp topr inp ntail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ low Vt and weak inversion, so it conducts from about 0.65 V at slow_cold, under where the PMOS pair stops
xninn topl inn ntail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matches xninp

* Top sources and PMOS cascodes
xtopl topl pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one bias unit, the branch current below the hand-over
xtopr topr pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xtopl
xpcasl mirror pcas topl vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide for a low Vsg, so the top nodes leave the NMOS pair 0.3 V at vdd in
xpcasr n1 pcas topr vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xpcasl

* Bottom mirror with NMOS cascodes
xncasl mirror ncas foldl vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ holds the fold nodes near 0.2 V, so it stays saturated with n1 at 0.49 V at fast_hot
xncasr n1 ncas foldr vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xncasl
xsinkl foldl mirror vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ near weak inversion at 2.25 uA, saturated at 0.17 V at slow_cold
xsinkr foldr mirror vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xsinkl

* Bias both cascodes
xrefn ncas pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half unit, 0.25 uA
xncasd ncas ncas vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrow and long, its Vgs exceeds the cascode's by the fold voltage
xrefp pcas ncas vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of xncasd, 0.25 uA
xpcasd pcas pcas vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ its Vsg exceeds the PMOS cascode's by the top sources' headroom, about 0.3 V

* Seed the operating point
.nodeset v(tail)=0.9 v(mirror)=0.6 v(n1)=0.54 v(foldl)=0.2 v(foldr)=0.2 v(topl)=1.55 v(topr)=1.55
.ends input_stage
