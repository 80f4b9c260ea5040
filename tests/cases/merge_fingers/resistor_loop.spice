* merge_fingers test input, hand-made: three segments whose chain closes on itself
.subckt ring a vss
XM1 a a vss vss sg13_hv_nmos w=1u l=0.45u
XR1 n1 n2 vss rhigh l=10u w=0.5u
XR2 n2 n3 vss rhigh l=10u w=0.5u
XR3 n3 n1 vss rhigh l=10u w=0.5u
.ends
