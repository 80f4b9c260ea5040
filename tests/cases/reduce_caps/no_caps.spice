* reduce_caps test input with no capacitor
.subckt blk a b VSS
X1 a b VSS rhigh l=10u w=0.5u
.ends
