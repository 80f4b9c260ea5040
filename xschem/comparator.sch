v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two-stage comparator} -260 -660 0 0 0.5 0.5 {}
T {NMOS pair, PMOS mirror, PMOS gain stage, inverter: 4 bias units.
OUT is high when INP > INN. Below about 1 V of VCTL the sinks hold
second low before M7 can pull it up, so OUT follows VCTL there;
OUT is low once VCTL passes 0.7 to 1.0 V, at every corner.} -260 -580 0 0 0.25 0.25 {}
T {clamp, off at balance (Vgs = 0): holds first no more than
a Vgs below mirror, which shortens the rising swing at high VCTL} 620 -470 0 0 0.2 0.2 {}
T {mirror 4u/2u: 0.92 V of Vsg at slow_cold leaves the pair
0.5 V of Vds at VCTL 1.8 V; 8 um2 each keeps its share
of the random offset under half that of the pair} 120 -270 0 0 0.2 0.2 {}
T {pair 10u/4u near weak inversion: 40 um2 each for
2 mV of random offset sigma; 0.84 V of Vgs at slow_cold
leaves the tail 0.36 V with the inputs at 1.2 V;
two fingers halve the drain capacitance on first} 120 -70 0 0 0.2 0.2 {}
T {output on the INN side: the INP gate sees only the
diode node, so kickback into the 100 kOhm tap stays small} 620 -70 0 0 0.2 0.2 {}
T {same as M3} 620 -240 0 0 0.2 0.2 {}
T {same as M1} 620 -30 0 0 0.2 0.2 {}
T {second tail unit} 620 160 0 0 0.2 0.2 {}
T {second sink unit} 1120 290 0 0 0.2 0.2 {}
T {half the PMOS width: trips near mid-supply} 1620 -70 0 0 0.2 0.2 {}
T {two bias units: 1 uA per side at balance;
0.36 V of Vds against 0.19 V of Vdsat at slow_cold} 120 130 0 0 0.2 0.2 {}
T {small PMOS: its gate loads first, the node that sets the delay;
its ratio to the mirror does not matter, the first stage gain
divides the resulting offset to under 0.2 mV} 1120 -270 0 0 0.2 0.2 {}
T {two bias units pull second low whenever M7 is off} 1120 130 0 0 0.2 0.2 {}
T {long weak inverter: 30 fF in under 10 ns,
with the crossover current held to about 30 uA} 1620 -270 0 0 0.2 0.2 {}
C {iopin.sym} -240 -500 0 0 {name=p1 lab=VCTL}
C {iopin.sym} -240 -470 0 0 {name=p2 lab=VSS}
C {ipin.sym} -240 -440 0 0 {name=p3 lab=VBN}
C {ipin.sym} -240 -410 0 0 {name=p4 lab=INP}
C {ipin.sym} -240 -380 0 0 {name=p5 lab=INN}
C {opin.sym} -240 -350 0 0 {name=p6 lab=OUT}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -450 0 0 {name=M12 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -480 2 0 {name=l1 lab=VCTL}
C {lab_pin.sym} 480 -450 0 0 {name=l2 lab=mirror}
C {lab_pin.sym} 520 -420 2 0 {name=l3 lab=first}
C {lab_pin.sym} 520 -450 2 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -250 0 0 {name=M3 l=2u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -280 2 0 {name=l5 lab=VCTL}
C {lab_pin.sym} -20 -250 0 0 {name=l6 lab=mirror}
C {lab_pin.sym} 20 -220 2 0 {name=l7 lab=mirror}
C {lab_pin.sym} 20 -250 2 0 {name=l8 lab=VCTL}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -250 0 0 {name=M4 l=2u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -280 2 0 {name=l9 lab=VCTL}
C {lab_pin.sym} 480 -250 0 0 {name=l10 lab=mirror}
C {lab_pin.sym} 520 -220 2 0 {name=l11 lab=first}
C {lab_pin.sym} 520 -250 2 0 {name=l12 lab=VCTL}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -50 0 0 {name=M1 l=4u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -80 2 0 {name=l13 lab=mirror}
C {lab_pin.sym} -20 -50 0 0 {name=l14 lab=INP}
C {lab_pin.sym} 20 -20 2 0 {name=l15 lab=tail}
C {lab_pin.sym} 20 -50 2 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -50 0 0 {name=M2 l=4u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -80 2 0 {name=l17 lab=first}
C {lab_pin.sym} 480 -50 0 0 {name=l18 lab=INN}
C {lab_pin.sym} 520 -20 2 0 {name=l19 lab=tail}
C {lab_pin.sym} 520 -50 2 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 150 0 0 {name=M5 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 120 2 0 {name=l21 lab=tail}
C {lab_pin.sym} -20 150 0 0 {name=l22 lab=VBN}
C {lab_pin.sym} 20 180 2 0 {name=l23 lab=VSS}
C {lab_pin.sym} 20 150 2 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 150 0 0 {name=M6 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 120 2 0 {name=l25 lab=tail}
C {lab_pin.sym} 480 150 0 0 {name=l26 lab=VBN}
C {lab_pin.sym} 520 180 2 0 {name=l27 lab=VSS}
C {lab_pin.sym} 520 150 2 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -250 0 0 {name=M7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -280 2 0 {name=l29 lab=VCTL}
C {lab_pin.sym} 980 -250 0 0 {name=l30 lab=first}
C {lab_pin.sym} 1020 -220 2 0 {name=l31 lab=second}
C {lab_pin.sym} 1020 -250 2 0 {name=l32 lab=VCTL}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 150 0 0 {name=M8 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 120 2 0 {name=l33 lab=second}
C {lab_pin.sym} 980 150 0 0 {name=l34 lab=VBN}
C {lab_pin.sym} 1020 180 2 0 {name=l35 lab=VSS}
C {lab_pin.sym} 1020 150 2 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 300 0 0 {name=M9 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 270 2 0 {name=l37 lab=second}
C {lab_pin.sym} 980 300 0 0 {name=l38 lab=VBN}
C {lab_pin.sym} 1020 330 2 0 {name=l39 lab=VSS}
C {lab_pin.sym} 1020 300 2 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -250 0 0 {name=M10 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -280 2 0 {name=l41 lab=VCTL}
C {lab_pin.sym} 1480 -250 0 0 {name=l42 lab=second}
C {lab_pin.sym} 1520 -220 2 0 {name=l43 lab=OUT}
C {lab_pin.sym} 1520 -250 2 0 {name=l44 lab=VCTL}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -50 0 0 {name=M11 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -80 2 0 {name=l45 lab=OUT}
C {lab_pin.sym} 1480 -50 0 0 {name=l46 lab=second}
C {lab_pin.sym} 1520 -20 2 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1520 -50 2 0 {name=l48 lab=VSS}
