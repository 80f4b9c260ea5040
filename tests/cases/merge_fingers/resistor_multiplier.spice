* merge_fingers test input, hand-made: a resistor line with m=2
.subckt broken a b vss
XM1 a a vss vss sg13_hv_nmos w=1u l=0.45u
XR1 a b vss rhigh l=10u w=0.5u m=2
.ends
