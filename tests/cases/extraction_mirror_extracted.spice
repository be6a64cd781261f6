* the mirror drawn finger by finger, with 1 kohm in the source of XM0
.subckt fdota ibias out vdd vss
X0 ibias__t1 ibias vss__t1 vss__t1 sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=0.725 ps=5.29 w=5 l=1
X1 vss__t1 ibias ibias__t1 vss__t1 sky130_fd_pr__nfet_g5v0d10v5 ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=1
X2 out__t1 ibias vss__t2 vss__t2 sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=0.725 ps=5.29 w=5 l=1
X3 out__t1 ibias vss__t2 vss__t2 sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=0.725 ps=5.29 w=5 l=1
R0 ibias ibias__t1 0.01
R1 vss__t1 vss 0.01
R2 vss__t2 vss 1000
R3 out out__t1 0.01
.ends
