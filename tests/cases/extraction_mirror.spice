** schematic of a two-device mirror, in the form that xschem writes
.subckt fdota ibias out vdd vss
*.PININFO ibias:I out:O vdd:B vss:B
XMB1 ibias ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=10 nf=2 mult=1 m=1
XM0 out ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=10 nf=2 mult=1 m=1
.ends
