* merge_fingers test input, hand-made: a MOS line with three nodes
.subckt broken d g s b
X0 d g s b sg13_hv_pmos w=10u l=0.5u
X1 d g s sg13_hv_pmos w=10u l=0.5u
.ends
