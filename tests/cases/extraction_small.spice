* small extraction, in the form that the sign-off run writes
.subckt blk a b vdd vss
X0 a__n1 g vss__t1 vss__t2 sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=4 as=1 ps=4 w=5 l=1
X1 b__t1 g vdd__t1 vdd sky130_fd_pr__pfet_g5v0d10v5 ad=1 pd=4 as=1 ps=4
+ w=5 l=1
R0 vss vss__n1 2.5
R1 vss__n1 vss__t1 1.5
R2 vss__n1 vss__t2 1e+06
R3 a a__n1 10
R4 vdd vdd__t1 0.5
C0 a vss 1e-15
.ends
