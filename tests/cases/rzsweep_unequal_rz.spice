* fdota cut down with Rz lines of two lengths
.subckt fdota inp inn outp outn vcm ibias cmsense cmin vdd vss
X42 o1a__a_n6112_27544t8 za__a_n748_17106t0 vss__label0xt135 sky130_fd_pr__res_high_po_1p41 l=10.5
X25 zb outn__label8xt1 sky130_fd_pr__cap_mim_m3_1 l=28 w=28
X55 rb1 vdd__label3xt90 vss__label0xt124 sky130_fd_pr__res_high_po_0p35 l=39
X60 o1b__a_466_19606t8 zb__a_466_17106t0 vss__label0xt12 sky130_fd_pr__res_high_po_1p41 l=11
R0 za za__a_n748_17106t0 12.5
.ends
