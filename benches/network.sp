* Feedback networks of identical kit resistors
* Units in series hold the ratio exactly, because every unit has the same width, length and temperature.

* 10 kohm unit, ten in a chain
.subckt unit10k a b vss
xr a b vss sky130_fd_pr__res_high_po w=0.35 l=10
.ends unit10k
.subckt chain100k a b vss
x1 a n1 vss unit10k
x2 n1 n2 vss unit10k
x3 n2 n3 vss unit10k
x4 n3 n4 vss unit10k
x5 n4 n5 vss unit10k
x6 n5 n6 vss unit10k
x7 n6 n7 vss unit10k
x8 n7 n8 vss unit10k
x9 n8 n9 vss unit10k
x10 n9 b vss unit10k
.ends chain100k

* Gain 100: 99 units from out to tap, one unit from tap to ref
.subckt gain100 out tap ref vss
x1 out n1 vss chain100k
x2 n1 n2 vss chain100k
x3 n2 n3 vss chain100k
x4 n3 n4 vss chain100k
x5 n4 n5 vss chain100k
x6 n5 n6 vss chain100k
x7 n6 n7 vss chain100k
x8 n7 n8 vss chain100k
x9 n8 n9 vss chain100k
x10 n9 m1 vss unit10k
x11 m1 m2 vss unit10k
x12 m2 m3 vss unit10k
x13 m3 m4 vss unit10k
x14 m4 m5 vss unit10k
x15 m5 m6 vss unit10k
x16 m6 m7 vss unit10k
x17 m7 m8 vss unit10k
x18 m8 tap vss unit10k
xbottom tap ref vss unit10k
.ends gain100

* 100 kohm unit
.subckt unit100k a b vss
xr a b vss sky130_fd_pr__res_high_po w=0.35 l=100
.ends unit100k

* Gain 10: nine units from out to tap, one unit from tap to ref
.subckt gain10 out tap ref vss
x1 out n1 vss unit100k
x2 n1 n2 vss unit100k
x3 n2 n3 vss unit100k
x4 n3 n4 vss unit100k
x5 n4 n5 vss unit100k
x6 n5 n6 vss unit100k
x7 n6 n7 vss unit100k
x8 n7 n8 vss unit100k
x9 n8 tap vss unit100k
xbottom tap ref vss unit100k
.ends gain10
