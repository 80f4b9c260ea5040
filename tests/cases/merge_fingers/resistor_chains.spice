* merge_fingers test input, hand-made: resistor segments as Magic extracts them, one case a subcircuit
* chain4: a-n1-n2-n3-b, 10u+10u+100u+10u with XR2 written backwards; the C lines on n1, n2, n3 move
* port_mid: a-n1-p-n2-b where p is a port; mos_mid: a-n1-b where a MOS gate is on n1
* two_w: a-n1-b with w 0.5u and 1u; tie: c-m-d of two 50u segments; XD1 and XD2 are shorted dummies
.subckt chain4 a b vss
XM1 a g b vss sg13_hv_nmos w=1u l=0.45u
XR1 a n1 vss rhigh l=10u w=0.5u
XR2 n2 n1 vss rhigh l=10u w=0.5u
XR3 n2 n3 vss rhigh l=100u w=0.5u
XR4 n3 b vss rhigh l=10u w=0.5u
C1 n1 vss 1f
C2 n3 vss 2f
C3 n1 n2 0.5f
C4 n2 n3 0.3f
C5 a b 0.1f
.ends
.subckt port_mid a p b vss
XP1 a n1 vss rppd l=20u w=0.5u m=1 b=0
XP2 n1 p vss rppd l=30u w=0.5u m=1 b=0
XP3 p n2 vss rppd l=40u w=0.5u m=1 b=0
XP4 n2 b vss rppd l=50u w=0.5u m=1 b=0
.ends
.subckt mos_mid a b vss
XQ1 a n1 vss rhigh l=10u w=0.5u
XQ2 n1 b vss rhigh l=10u w=0.5u
XQ3 b n1 vss vss sg13_hv_nmos w=1u l=0.45u
.ends
.subckt two_w a b vss
XW1 a n1 vss rsil l=10u w=0.5u
XW2 n1 b vss rsil l=10u w=1u
.ends
.subckt tie c d vss
XT1 c m vss rhigh l=50u w=0.5u
XT2 m d vss rhigh l=50u w=0.5u
CT1 m vss 1f
XD1 vss vss vss rhigh l=100u w=0.5u
XD2 q q vss rhigh l=6u w=1u
.ends
