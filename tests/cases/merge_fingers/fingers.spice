* merge_fingers test input, hand-made: a cell as Magic extracts it
* X0 to X3 are four fingers with D and S alternating; X4 and X6 share their
* nodes but have their own gate, and X6 is written over two lines.
.subckt pass_cell vpin vrail gate boost vss
X0 vpin gate mid vpin sg13_hv_pmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=0.5u
X1 mid gate vpin vpin sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.5u
X2 vpin gate mid vpin sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.5u
X3 mid gate vpin vpin sg13_hv_pmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=0.5u
X4 mid boost vpin vpin sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.5u
X5 gate tap a_3970_n30# rhigh l=80u w=0.5u
X6 vpin boost mid vpin sg13_hv_pmos ad=1.9p pd=10.38u
+ as=1.9p ps=10.38u w=10u l=0.5u
X7 gate vss vss vss sg13_hv_nmos ad=0.5p pd=2.6u as=0.5p ps=2.6u w=1u l=0.45u
C0 gate vss 3.89798f
C1 tap a_3970_n30# 0.20668f $ **FLOATING
C2 mid vrail 0.18775f
.ends
