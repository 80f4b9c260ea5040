* merge_fingers test input, hand-made: a MOS line without w
.subckt broken d g s b
X0 d g s b sg13_hv_nmos ad=1.9p pd=10.38u l=0.5u
.ends
