* reduce_caps test input: parallel, small and ground capacitors
.subckt blk a b c VSS
X1 a b VSS rhigh l=10u w=0.5u
C1 a b 2f
C2 b a 1f
C3 a c 50a
C4 c VSS 3f
C5 VSS c 1e-15
C6 b 0 4f
.ends
