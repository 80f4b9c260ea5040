* merge_fingers test input, hand-made: lines that already carry ng and m=1, in two subcircuits
.subckt upper d g s b
X0 d g s b sg13_lv_nmos w=2u l=0.13u ng=2 m=1
X1 s g d b sg13_lv_nmos w=2u l=130n ng=2 m=1
.ends
.subckt lower d g s b
X0 d g s b sg13_lv_nmos w=2u l=0.13u ng=2 m=1
.ends
