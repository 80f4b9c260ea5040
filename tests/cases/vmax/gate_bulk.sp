* vmax test input, hand-made: three devices with every terminal on its own node
XM1 d1 g1 s1 b1 sg13_hv_nmos w=10u l=0.5u
XM2 d2 g2 s2 b2 sg13_hv_pmos w=20u l=0.5u
XM3 d3 g3 s3 b3 sg13_hv_pmos w=20u l=0.5u
.end
