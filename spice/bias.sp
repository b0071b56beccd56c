* crisp-chop bias reference
.subckt bias vdd vss pbias vcm vcn vcp vsw

* Mirror the loop current
xmp_diode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the unit device, so every block copies 0.5 uA from pbias
xmp_half ngate pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half unit, about 0.28 uA into the NMOS diode

* Set the current with the NMOS pair and resistor
xmn_diode ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ weak inversion at 0.28 uA
xmn_wide pbias ngate nsrc vss sky130_fd_pr__nfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ eight times the diode at nearly twice its current, density ratio about 4.5
xres nsrc vss vss sky130_fd_pr__res_high_po w=0.35 l=110 $ 110 kohm takes the 55 mV Vgs difference to 0.5 uA

* Bias the NMOS cascodes
xmp_cn vcn pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half unit, same current as xmp_half
xmn_cn vcn vcn cnsrc vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ regular Vt, its Vgs tracks the cascode's over temperature
xres_cn cnsrc vss vss sky130_fd_pr__res_high_po w=0.35 l=500 $ level shift that sets the fold nodes

* Follow vcn down to the output common mode
xmn_cm vdd vcn vcm vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ low-Vt follower, vcm tracks the fold nodes from above
xmn_cmsink vcm ngate vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a tenth of the diode current, about 30 nA

* Bias the PMOS cascodes
xmp_cp vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrow and long, its Vsg exceeds the cascode's by the load's headroom
xmn_cp vcp ngate vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of the NMOS diode, about 0.28 uA

* Set the pairs' hand-over below vdd
xres_sw vdd swtop vdd sky130_fd_pr__res_high_po w=0.35 l=450 $ 450 kohm at 0.56 uA puts vsw a diode drop plus 0.25 V below vdd; the drop is PTAT, 0.2 V at -40 C
xmp_sw swtop vsw vsw vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit device, body at vdd as the switches' are, so its Vsg follows theirs over process and temperature
xmn_sw vsw ngate vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ twice the NMOS diode, about 0.56 uA

* Start the loop
* The pull-up gates sit on vcn, not ngate, because the higher gate cuts their standing current to 8 nA at tt.
xmp_pull1 pull1 vcn vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ longest bin, three in series keep the standing current low, W=0.42 has a negative Pclm at ss
xmp_pull2 pull2 vcn pull1 vdd sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ as xmp_pull1
xmp_pull3 kick vcn pull2 vdd sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ as xmp_pull1
xmn_sense kick ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a quarter of the diode, still sinks far more than the pull-up once ngate rises
xmn_kick pbias kick ngate vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, it only has to pull pbias down while the loop is off

* Seed the working state, so that the operating point needs no stepping
.nodeset v(pbias)=1.15 v(ngate)=0.5 v(nsrc)=0.055 v(vcn)=0.94 v(cnsrc)=0.14 v(vcm)=0.57 v(vcp)=0.86 v(kick)=0 v(vsw)=1.1 v(swtop)=1.55
.ends bias
