** bench whose block has a device of three fingers on two lines
xdut a b fdota
.param vdd=3.3
.control
op
.endc
.subckt fdota a b
XM1 a b 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=1 W=12 nf=3 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' mult=1 m=1
XM2 b b 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=1 W=4 nf=1 mult=1 m=1
.ends
.end
