* vmax test input, hand-made: a deck with a low-voltage MOS that the check does not cover
XM1 d1 g1 0 0 sg13_hv_nmos w=10u l=0.5u
XM2 d2 g2 0 0 sg13_lv_nmos w=1u l=0.13u
.end
