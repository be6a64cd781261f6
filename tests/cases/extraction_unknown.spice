* an element that an extraction does not write
.subckt blk a vss
R0 vss vss__n1 2.5
Q0 a vss vss npn
.ends
