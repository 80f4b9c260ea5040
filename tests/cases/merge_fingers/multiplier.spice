* merge_fingers test input, hand-made: a MOS line with m=2
.subckt broken d g s b
X0 d g s b sg13_hv_nmos w=10u l=0.5u m=2
.ends
