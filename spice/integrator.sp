* Integrator
.subckt integrator plus minus sum n1 vdd vss pbias

* tail
xtail tail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ twelve bias units, 6 uA for gm_int near 45 uS

* pair
xpairp mirror plus tail vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=4 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ weak inversion, L=4 keeps ro well above Rz
xpairm output minus tail vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=4 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ matches xpairp

* mirror load
xdiode mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ long L for ro, low Vds lets the output reach 0.15 V
xmirror output mirror vss vss sky130_fd_pr__nfet_01v8 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches xdiode

* integrating and matching capacitors
xcint output sum sky130_fd_pr__cap_mim_m3_1 w=141 l=141 $ Cint 40 pF, sets fz with Rz
xcmatch plus vss sky130_fd_pr__cap_mim_m3_1 w=141 l=141 $ matches Cint, so common-mode current leaves the output still

* zero-setting resistor
xrz output n1 vss sky130_fd_pr__res_high_po w=0.35 l=1660 $ Rz 1.6 Mohm, fz = gm3 / (2 pi gm1 Rz Cint) near 1 kHz with the 3.5 uA input tail

* Seed the operating point
.nodeset v(tail)=1.0 v(mirror)=0.69 v(output)=0.51 v(plus)=0.36 v(minus)=0.36
.ends integrator
