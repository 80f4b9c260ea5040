* vmax test input, hand-made: three devices side by side at the top level
XM1 d1 g1 0 0 sg13_hv_nmos w=10u l=0.5u
XM2 d2 g2 0 0 sg13_hv_nmos w=10u l=0.5u
XM3 d3 g3 0 0 sg13_hv_pmos w=20u l=0.5u
Vd1 d1 0 0
.end
