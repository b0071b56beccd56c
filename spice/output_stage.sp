* Output stage
.subckt output_stage n1 out vdd vss pbias

* current source
xsource out pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ ten bias units, 5 uA

* common source
xdriver out n1 vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ weak inversion for gm2 above 100 uS at 5 uA

* Miller compensation
xnull n1 zero vss sky130_fd_pr__res_high_po w=0.35 l=20 $ nulling resistor near (Cc + CL) / (gm2 Cc)
xcc zero out sky130_fd_pr__cap_mim_m3_1 w=86 l=86 $ Cc sets UGF = gm1 / (2 pi Cc)

* Seed the operating point
.nodeset v(zero)=0.54
.ends output_stage
