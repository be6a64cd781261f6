* no .ends
.subckt blk a vss
R0 vss vss__n1 2.5
