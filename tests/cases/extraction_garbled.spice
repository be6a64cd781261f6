* a resistor without a value
.subckt blk a vss
R0 vss vss__n1
.ends
