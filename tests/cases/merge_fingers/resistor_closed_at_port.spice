* merge_fingers test input, hand-made: a chain of three segments whose both ends are the port a
.subckt ring a vss
XM1 a a vss vss sg13_hv_nmos w=1u l=0.45u
XR1 a n1 vss rhigh l=10u w=0.5u
XR2 n1 n2 vss rhigh l=10u w=0.5u
XR3 n2 a vss rhigh l=10u w=0.5u
.ends
