* vmax test input, hand-made: the cells of the two-level deck

* Comments, continuations, spaced parameters and mixed case are on purpose.
.SUBCKT Guard_Inner TOP GATE BOTTOM WELL params: ng=2
XM1 top gate mid well sg13_hv_pmos w = 20u l=0.5u ng={ng} $ upper device, bulk on the well
XM2 mid gate
+ bottom bottom sg13_hv_nmos  ; lower device
+ w=10u l=0.5u ng=1
* XM9 mid gate top top sg13_hv_nmos w=10u l=0.5u
C1 mid bottom 10f
.ENDS Guard_Inner

.subckt guard_outer pin rail ctl
XS1 PIN CTL RAIL NWELL Guard_Inner ng=2
XR1 pin nwell rail rhigh w=1e-6 l=20e-6 m=1 b=0
XC1 nwell rail cap_cmim w=10e-6 l=10e-6
R1 ctl rail 1meg
.ends
