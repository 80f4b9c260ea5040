* merge_fingers test input, hand-made: a cell with a resistor and no MOS
.subckt ladder top bottom sub
X0 top bottom sub rhigh l=80u w=0.5u
C0 top sub 1.2f
.ends
