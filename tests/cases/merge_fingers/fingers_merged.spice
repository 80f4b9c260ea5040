* merge_fingers test result, hand-made: fingers.spice as the script must write it, without its header
* merge_fingers test input, hand-made: a cell as Magic extracts it
* X0 to X3 are four fingers with D and S alternating; X4 and X6 share their
* nodes but have their own gate, and X6 is written over two lines.
.subckt pass_cell vpin vrail gate boost vss
X0 vpin gate mid vpin sg13_hv_pmos w=40u l=0.5u ng=4
X4 mid boost vpin vpin sg13_hv_pmos w=20u l=0.5u ng=2
X5 gate tap a_3970_n30# rhigh l=80u w=0.5u
X7 gate vss vss vss sg13_hv_nmos w=1u l=0.45u ng=1
C0 gate vss 3.89798f
C1 tap a_3970_n30# 0.20668f $ **FLOATING
C2 mid vrail 0.18775f
.ends
