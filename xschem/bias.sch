v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Beta-multiplier bias} -260 -660 0 0 0.5 0.5 {}
T {One unit: a consumer copies VBN with an sg13_hv_nmos 2u/4u (source and bulk on VSS),
or VBP with an sg13_hv_pmos 4u/4u (source and well on VCTL). About 0.83 uA at tt.
Start-up: while VBN is low, M5 to M7 lift the start-up node, M9 pulls VBP down
and M4 charges VBN; once VBN is up, M8 pulls the node low and M9 turns off.} -260 -600 0 0 0.2 0.2 {}
T {PMOS diode of one unit, copied by consumers;
L = 4u keeps the copy within 6% over 1.8 to 2.8 V} -420 -250 0 0 0.2 0.2 {}
T {one unit: returns the current to M1} 460 -215 0 0 0.2 0.2 {}
T {NMOS diode of one unit, copied by consumers} 460 -15 0 0 0.2 0.2 {}
T {K = 4: four units as four fingers of 2u} -330 40 0 0 0.2 0.2 {}
T {rppd, 4 x 56u at 0.5u, about 115 kOhm: sets the unit with K = 4.
Not rhigh: its -2300 ppm/K and +/-25% sheet spread stretch the unit
to about 6:1 over the corners, wider than the 3:1 that +/-50% allows;
rppd (+170 ppm/K, +/-10%) gives 2.0:1} -500 180 0 0 0.2 0.2 {}
T {start-up pull-up, 0.3u/10u each (the model's range): the diode M5
takes a threshold off the drive of M6 and M7, so the path carries
40 nA at most once the core runs (VCTL 2.8 V, fast_hot) and still
2 nA or more at VCTL 1.9 V while VBN is at 0.
Not one PMOS on VBP: its current scales with M8's, so the
zero-current state would hold.} 960 -150 0 0 0.2 0.2 {}
T {one unit on VBN: pulls the start-up node low once the core runs,
over 30 times stronger than the pull-up} 960 105 0 0 0.2 0.2 {}
T {pulls VBP low while the start-up node is high;
leaks pA once the core runs} 1260 -15 0 0 0.2 0.2 {}
T {about 40 fF: lifts the start-up node with VCTL during a fast ramp,
before the pull-up conducts; the core then runs 2 to 3 us sooner} 1260 -215 0 0 0.2 0.2 {}
C {iopin.sym} -240 -480 0 0 {name=p1 lab=VCTL}
C {iopin.sym} -240 -450 0 0 {name=p2 lab=VSS}
C {opin.sym} -240 -420 0 0 {name=p3 lab=VBN}
C {opin.sym} -240 -390 0 0 {name=p4 lab=VBP}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=M3 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 2 0 {name=l1 lab=VCTL}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 20 -170 2 0 {name=l3 lab=VBP}
C {lab_pin.sym} 20 -200 2 0 {name=l4 lab=VCTL}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -200 0 0 {name=M4 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -230 2 0 {name=l5 lab=VCTL}
C {lab_pin.sym} 280 -200 0 0 {name=l6 lab=VBP}
C {lab_pin.sym} 320 -170 2 0 {name=l7 lab=VBN}
C {lab_pin.sym} 320 -200 2 0 {name=l8 lab=VCTL}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=M1 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 2 0 {name=l9 lab=VBN}
C {lab_pin.sym} 280 0 0 0 {name=l10 lab=VBN}
C {lab_pin.sym} 320 30 2 0 {name=l11 lab=VSS}
C {lab_pin.sym} 320 0 2 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M2 l=4u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 2 0 {name=l13 lab=VBP}
C {lab_pin.sym} -20 0 0 0 {name=l14 lab=VBN}
C {lab_pin.sym} 20 30 2 0 {name=l15 lab=tail}
C {lab_pin.sym} 20 0 2 0 {name=l16 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 120 0 0 {name=R1 w=0.5e-6 l=56e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 90 0 0 {name=l17 lab=tail}
C {lab_pin.sym} 0 150 0 0 {name=l18 lab=tap1}
C {sg13g2_pr/rppd.sym} 0 220 0 0 {name=R2 w=0.5e-6 l=56e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 190 0 0 {name=l19 lab=tap1}
C {lab_pin.sym} 0 250 0 0 {name=l20 lab=tap2}
C {sg13g2_pr/rppd.sym} 0 320 0 0 {name=R3 w=0.5e-6 l=56e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 290 0 0 {name=l21 lab=tap2}
C {lab_pin.sym} 0 350 0 0 {name=l22 lab=tap3}
C {sg13g2_pr/rppd.sym} 0 420 0 0 {name=R4 w=0.5e-6 l=56e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 390 0 0 {name=l23 lab=tap3}
C {lab_pin.sym} 0 450 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -200 0 0 {name=M5 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -230 2 0 {name=l25 lab=VCTL}
C {lab_pin.sym} 780 -200 0 0 {name=l26 lab=pull1}
C {lab_pin.sym} 820 -170 2 0 {name=l27 lab=pull1}
C {lab_pin.sym} 820 -200 2 0 {name=l28 lab=VCTL}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -100 0 0 {name=M6 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -130 2 0 {name=l29 lab=pull1}
C {lab_pin.sym} 780 -100 0 0 {name=l30 lab=VBN}
C {lab_pin.sym} 820 -70 2 0 {name=l31 lab=pull2}
C {lab_pin.sym} 820 -100 2 0 {name=l32 lab=VCTL}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=M7 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 2 0 {name=l33 lab=pull2}
C {lab_pin.sym} 780 0 0 0 {name=l34 lab=VBN}
C {lab_pin.sym} 820 30 2 0 {name=l35 lab=startup}
C {lab_pin.sym} 820 0 2 0 {name=l36 lab=VCTL}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 120 0 0 {name=M8 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 90 2 0 {name=l37 lab=startup}
C {lab_pin.sym} 780 120 0 0 {name=l38 lab=VBN}
C {lab_pin.sym} 820 150 2 0 {name=l39 lab=VSS}
C {lab_pin.sym} 820 120 2 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 0 0 0 {name=M9 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -30 2 0 {name=l41 lab=VBP}
C {lab_pin.sym} 1080 0 0 0 {name=l42 lab=startup}
C {lab_pin.sym} 1120 30 2 0 {name=l43 lab=VSS}
C {lab_pin.sym} 1120 0 2 0 {name=l44 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1100 -200 0 0 {name=C1 model=cap_cmim w=5.0e-6 l=5.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 -230 0 0 {name=l45 lab=startup}
C {lab_pin.sym} 1100 -170 0 0 {name=l46 lab=VCTL}
