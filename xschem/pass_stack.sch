v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Pass stack} -300 -1200 0 0 0.5 0.5 {}
T {Pass devices} 0 -1000 0 0 0.3 0.3 {}
T {4.5 mm at L 0.5 um (four units of 1120u in 112 fingers):
120 mV drop at slow_hot with |Vgs| 1.7 V} 900 -900 0 0 0.2 0.2 {}
T {Share ladder} 1700 -1000 0 0 0.3 0.3 {}
T {17 kOhm segments: thirds within 0.1 V against junction currents,
0.16 mA at -5 V with the rail at 3.3 V} 2560 -900 0 0 0.2 0.2 {}
T {Well selectors} 3400 -1000 0 0 0.3 0.3 {}
T {selectors sit in the well they drive;
small: they only charge a well through 1 MOhm} 4740 -900 0 0 0.2 0.2 {}
T {RW1 to RW3, 1 MOhm rppd:
2 uA of well-to-substrate current under reverse supply} 4740 -700 0 0 0.2 0.2 {}
T {Gate selectors} 0 -500 0 0 0.3 0.3 {}
T {forward half (A) weak, 1u/33u (W/L 0.03; a 0.3 um wide one drew with metal spacing errors from the kit Magic generator), so the four-unit hold beats it even with the whole
pin across its device, after the boost has ended (a slow power-up at slow_cold);
reverse half (B) strong, 4u/1u, to hold the gate
on its terminal under reverse supply} 420 -400 0 0 0.2 0.2 {}
T {Gate clamps} 1700 -500 0 0 0.3 0.3 {}
T {two diodes in the device well, bleeder across the lower one.
4u/0.5u: 1.7 to 2.05 V at the hold current,
2.6 V or less at 20 uA, at every corner;
the 2 MOhm bleeder ties the middle node down under reverse supply} 3000 -400 0 0 0.2 0.2 {}
T {Cascode bias string} 3400 -500 0 0 0.3 0.3 {}
T {taps K1 to K4 at 0.8, 0.6, 0.4, 0.2 of VPIN;
1 MOhm: 3.3 uA at 3.3 V} 4560 -440 0 0 0.2 0.2 {}
T {tap clamps KA to KD, one across each lower segment:
one threshold per segment under reverse supply,
off in forward (each sees at most 0.2 VPIN)} 4560 -250 0 0 0.2 0.2 {}
T {Pull-down of G1} 0 0 0 0 0.3 0.3 {}
T {BD1 keeps the n+ drain junction off G1 under reverse supply; 40u, so it drops little at
the boost current: M1C's gate sits at 0.8 VPIN while BD1 and the clamp set its source,
and with 10u it saw 2.88 V from gate to source near the trip at slow_cold;
three cascodes on K1 to K3 split 8 V;
hold sink M1H 4 units, boost sink M1Y 10 units} 420 100 0 0 0.2 0.2 {}
T {Pull-down of G2} 1700 0 0 0 0.3 0.3 {}
T {as for G1, with two cascodes on K2 and K3 to split 5.3 V} 2120 100 0 0 0.2 0.2 {}
T {Pull-down of G3} 3400 0 0 0 0.3 0.3 {}
T {G3 never goes below VSS, so a small rppd stands in
for the blocking diode; cascode on the VCTL-rail midpoint KD} 4260 100 0 0 0.2 0.2 {}
T {Pull-up of G1} 0 900 0 0 0.3 0.3 {}
T {200u: cuts P1 within about 50 ns of its gate drive} 200 1000 0 0 0.2 0.2 {}
T {Pull-up gate} 0 1110 0 0 0.3 0.3 {}
T {selector PGA, PGB; clamp CPA, CPB with bleeder CPR;
RPG to the well selector, so PG stays near G1 and not
at the pin under reverse; limited sink BDP to MPH: 10 units of sink move PG by 2 V
in about 150 ns; 1 MOhm turns the pull-up off when the sink lets go;
MPC and MPB both on K2: PG sits near VPIN less 2 V, so MPC on K1 (0.8 VPIN)
saw 3.03 V from gate to source at 3.9 V of pin with no shunt} 1260 1000 0 0 0.2 0.2 {}
T {Rail midpoint} 1700 900 0 0 0.3 0.3 {}
T {KD for the rail-side cascodes. 2 x 2 MOhm: 0.3 uA;
never from VCTL alone, which falls below VSS under reverse supply} 2560 1000 0 0 0.2 0.2 {}
T {Reverse pull-up of G3} 1700 1200 0 0 0.3 0.3 {}
T {MR ties G3 to the rail whenever the rail is above N1, that is whenever the stack
blocks a reverse voltage, even while P3 still conducts and its selector cannot act.
Its gate X sits 0.45 of the way from the rail to N1 (1.8 + 2.2 MOhm of rhigh), so MR
never sees more than about half of |VRAIL - N1| (2.5 V at -5 V with the rail held at 3.3 V)
and is off in forward operation, where X is at or above the rail. 2u/1u: several uA.\nCX1 and CX2 (0.55 and 0.45 pF) make X follow a 40 ns collapse of the rail.} 1880 1300 0 0 0.2 0.2 {}
T {Rail discharge} 3400 900 0 0 0.3 0.3 {}
T {top cascode on KD splits the rail;
6u/2u bottom sinks about 0.2 mA, above the ladder current at 8 V} 3580 1000 0 0 0.2 0.2 {}
T {Hold string} 0 1800 0 0 0.3 0.3 {}
T {taps T2 0.80 and T3 0.40 of G1, compensated (equal R times C in each segment).
6 MOhm: 1 uA at 8 V; capacitors track a 100 ns gate edge. T2 at 0.80, not 0.77:
after a trip F2 holds G2 at T2 less its threshold, and at 0.77 P2 kept 0.3 V of
Vsg and leaked N1 down to 0.63 of the pin at slow_hot (11.4% off its third).
Capacitors in equal 19.6 um MIM units, so that they match in one common-centroid
row with a dummy at each end. CT2 and CT3 two units each; CT1 five, not four: the drawn
wiring puts about 0.1 pF from T2 and from T3 to VSS, and equal RC would need
CT1 = 2 CT2 + 4 C(T2), so the fifth unit keeps T2 at 0.80 of G1 during the collapse} 1100 1900 0 0 0.2 0.2 {}
T {Holds} 1700 2200 0 0 0.3 0.3 {}
T {D1, D1B, F2 hold G2: blocking diodes from G1, follower on T2;
1 mA for 50 ns against the gate's coupling to the falling channel} 2360 2300 0 0 0.2 0.2 {}
T {D3, F3 hold G3: blocking diode from G2, follower on T3;
lifts G3 after the collapse so P3 opens and the selectors take over} 2360 2390 0 0 0.2 0.2 {}
T {Q3A, Q3B clamp T3: keep F3's gate within 2 V of G3
under reverse supply with the rail held} 2360 2480 0 0 0.2 0.2 {}
T {D1, D1B and RH2 (2 MOhm to N1): about 1 uA flows while the stack is
off, so the two diodes take 1 to 2 V of the third of the pin between
G1 and G2 and F2 the rest (F2 alone held 3.04 V in a 10 us hot-plug
at slow_hot). RH2 ends on N1, not G2: current into G2 would lift it
above N1 through its weak selector and add to P2's gate-drain voltage} 2360 2570 0 0 0.2 0.2 {}
C {iopin.sym} -300 -1000 0 0 {name=p1 lab=VPIN}
C {iopin.sym} -300 -970 0 0 {name=p2 lab=VRAIL}
C {iopin.sym} -300 -940 0 0 {name=p3 lab=VSS}
C {iopin.sym} -300 -910 0 0 {name=p4 lab=VCTL}
C {iopin.sym} -300 -880 0 0 {name=p5 lab=VBN}
C {iopin.sym} -300 -850 0 0 {name=p6 lab=CON}
C {iopin.sym} -300 -820 0 0 {name=p7 lab=BOOST}
C {iopin.sym} -300 -790 0 0 {name=p8 lab=PUON}
C {iopin.sym} -300 -760 0 0 {name=p9 lab=DISON}
C {iopin.sym} -300 -730 0 0 {name=p10 lab=W1}
C {iopin.sym} -300 -700 0 0 {name=p11 lab=W2}
C {iopin.sym} -300 -670 0 0 {name=p12 lab=W3}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 -880 0 0 {name=P1A l=0.5u w=1120u ng=112 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 80 -910 2 0 {name=l1 lab=VPIN}
C {lab_pin.sym} 40 -880 0 0 {name=l2 lab=G1}
C {lab_pin.sym} 80 -850 2 0 {name=l3 lab=N1}
C {lab_pin.sym} 80 -880 2 0 {name=l4 lab=W1}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -880 0 0 {name=P1B l=0.5u w=1120u ng=112 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -910 2 0 {name=l5 lab=VPIN}
C {lab_pin.sym} 280 -880 0 0 {name=l6 lab=G1}
C {lab_pin.sym} 320 -850 2 0 {name=l7 lab=N1}
C {lab_pin.sym} 320 -880 2 0 {name=l8 lab=W1}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 -880 0 0 {name=P1C l=0.5u w=1120u ng=112 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 560 -910 2 0 {name=l9 lab=VPIN}
C {lab_pin.sym} 520 -880 0 0 {name=l10 lab=G1}
C {lab_pin.sym} 560 -850 2 0 {name=l11 lab=N1}
C {lab_pin.sym} 560 -880 2 0 {name=l12 lab=W1}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 -880 0 0 {name=P1D l=0.5u w=1120u ng=112 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -910 2 0 {name=l13 lab=VPIN}
C {lab_pin.sym} 760 -880 0 0 {name=l14 lab=G1}
C {lab_pin.sym} 800 -850 2 0 {name=l15 lab=N1}
C {lab_pin.sym} 800 -880 2 0 {name=l16 lab=W1}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 -760 0 0 {name=P2A l=0.5u w=1120u ng=112 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 80 -790 2 0 {name=l17 lab=N1}
C {lab_pin.sym} 40 -760 0 0 {name=l18 lab=G2}
C {lab_pin.sym} 80 -730 2 0 {name=l19 lab=N2}
C {lab_pin.sym} 80 -760 2 0 {name=l20 lab=W2}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -760 0 0 {name=P2B l=0.5u w=1120u ng=112 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -790 2 0 {name=l21 lab=N1}
C {lab_pin.sym} 280 -760 0 0 {name=l22 lab=G2}
C {lab_pin.sym} 320 -730 2 0 {name=l23 lab=N2}
C {lab_pin.sym} 320 -760 2 0 {name=l24 lab=W2}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 -760 0 0 {name=P2C l=0.5u w=1120u ng=112 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 560 -790 2 0 {name=l25 lab=N1}
C {lab_pin.sym} 520 -760 0 0 {name=l26 lab=G2}
C {lab_pin.sym} 560 -730 2 0 {name=l27 lab=N2}
C {lab_pin.sym} 560 -760 2 0 {name=l28 lab=W2}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 -760 0 0 {name=P2D l=0.5u w=1120u ng=112 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -790 2 0 {name=l29 lab=N1}
C {lab_pin.sym} 760 -760 0 0 {name=l30 lab=G2}
C {lab_pin.sym} 800 -730 2 0 {name=l31 lab=N2}
C {lab_pin.sym} 800 -760 2 0 {name=l32 lab=W2}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 -640 0 0 {name=P3A l=0.5u w=1120u ng=112 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 80 -670 2 0 {name=l33 lab=N2}
C {lab_pin.sym} 40 -640 0 0 {name=l34 lab=G3}
C {lab_pin.sym} 80 -610 2 0 {name=l35 lab=VRAIL}
C {lab_pin.sym} 80 -640 2 0 {name=l36 lab=W3}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -640 0 0 {name=P3B l=0.5u w=1120u ng=112 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -670 2 0 {name=l37 lab=N2}
C {lab_pin.sym} 280 -640 0 0 {name=l38 lab=G3}
C {lab_pin.sym} 320 -610 2 0 {name=l39 lab=VRAIL}
C {lab_pin.sym} 320 -640 2 0 {name=l40 lab=W3}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 -640 0 0 {name=P3C l=0.5u w=1120u ng=112 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 560 -670 2 0 {name=l41 lab=N2}
C {lab_pin.sym} 520 -640 0 0 {name=l42 lab=G3}
C {lab_pin.sym} 560 -610 2 0 {name=l43 lab=VRAIL}
C {lab_pin.sym} 560 -640 2 0 {name=l44 lab=W3}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 -640 0 0 {name=P3D l=0.5u w=1120u ng=112 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -670 2 0 {name=l45 lab=N2}
C {lab_pin.sym} 760 -640 0 0 {name=l46 lab=G3}
C {lab_pin.sym} 800 -610 2 0 {name=l47 lab=VRAIL}
C {lab_pin.sym} 800 -640 2 0 {name=l48 lab=W3}
C {sg13g2_pr/rhigh.sym} 1760 -880 0 0 {name=RL1 w=1e-6 l=12e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760 -910 0 0 {name=l49 lab=VPIN}
C {lab_pin.sym} 1760 -850 0 0 {name=l50 lab=N1}
C {sg13g2_pr/rhigh.sym} 1760 -780 0 0 {name=RL2 w=1e-6 l=12e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760 -810 0 0 {name=l51 lab=N1}
C {lab_pin.sym} 1760 -750 0 0 {name=l52 lab=N2}
C {sg13g2_pr/rhigh.sym} 1760 -680 0 0 {name=RL3 w=1e-6 l=12e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760 -710 0 0 {name=l53 lab=N2}
C {lab_pin.sym} 1760 -650 0 0 {name=l54 lab=VRAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 3460 -880 0 0 {name=W1A l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3480 -910 2 0 {name=l55 lab=VPIN}
C {lab_pin.sym} 3440 -880 0 0 {name=l56 lab=N1}
C {lab_pin.sym} 3480 -850 2 0 {name=l57 lab=WS1}
C {lab_pin.sym} 3480 -880 2 0 {name=l58 lab=W1}
C {sg13g2_pr/sg13_hv_pmos.sym} 3700 -880 0 0 {name=W1B l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3720 -910 2 0 {name=l59 lab=N1}
C {lab_pin.sym} 3680 -880 0 0 {name=l60 lab=VPIN}
C {lab_pin.sym} 3720 -850 2 0 {name=l61 lab=WS1}
C {lab_pin.sym} 3720 -880 2 0 {name=l62 lab=W1}
C {sg13g2_pr/rppd.sym} 3940 -880 0 0 {name=RW1 w=0.5e-6 l=1950e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3940 -910 0 0 {name=l63 lab=WS1}
C {lab_pin.sym} 3940 -850 0 0 {name=l64 lab=W1}
C {sg13g2_pr/rhigh.sym} 4100 -880 0 0 {name=RWS w=0.5e-6 l=1700e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4100 -910 0 0 {name=l64b lab=VPIN}
C {lab_pin.sym} 4100 -850 0 0 {name=l64c lab=WS1}
T {5 MOhm: holds WS1, and through RPG the pull-up gate PG,
at VPIN while P1 is half on and neither selector conducts
(0.1 to 0.6 V across P1); otherwise PG sags to 0.3 V below
VPIN and the 200u pull-up holds G1 up against the hold sink.
Draws 0.4 uA from N1 under reverse} 4180 -900 0 0 0.2 0.2 {}
T {RWS2 and RWS3, 5 MOhm: the same rest for W2 and W3,
so no well floats while its selector is dead (on state)} 4180 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3460 -760 0 0 {name=W2A l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3480 -790 2 0 {name=l65 lab=N1}
C {lab_pin.sym} 3440 -760 0 0 {name=l66 lab=N2}
C {lab_pin.sym} 3480 -730 2 0 {name=l67 lab=WS2}
C {lab_pin.sym} 3480 -760 2 0 {name=l68 lab=W2}
C {sg13g2_pr/sg13_hv_pmos.sym} 3700 -760 0 0 {name=W2B l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3720 -790 2 0 {name=l69 lab=N2}
C {lab_pin.sym} 3680 -760 0 0 {name=l70 lab=N1}
C {lab_pin.sym} 3720 -730 2 0 {name=l71 lab=WS2}
C {lab_pin.sym} 3720 -760 2 0 {name=l72 lab=W2}
C {sg13g2_pr/rppd.sym} 3940 -760 0 0 {name=RW2 w=0.5e-6 l=1950e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3940 -790 0 0 {name=l73 lab=WS2}
C {lab_pin.sym} 3940 -730 0 0 {name=l74 lab=W2}
C {sg13g2_pr/rhigh.sym} 4100 -760 0 0 {name=RWS2 w=0.5e-6 l=1700e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4100 -790 0 0 {name=l74b lab=N1}
C {lab_pin.sym} 4100 -730 0 0 {name=l74c lab=WS2}
C {sg13g2_pr/sg13_hv_pmos.sym} 3460 -640 0 0 {name=W3A l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3480 -670 2 0 {name=l75 lab=N2}
C {lab_pin.sym} 3440 -640 0 0 {name=l76 lab=VRAIL}
C {lab_pin.sym} 3480 -610 2 0 {name=l77 lab=WS3}
C {lab_pin.sym} 3480 -640 2 0 {name=l78 lab=W3}
C {sg13g2_pr/sg13_hv_pmos.sym} 3700 -640 0 0 {name=W3B l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3720 -670 2 0 {name=l79 lab=VRAIL}
C {lab_pin.sym} 3680 -640 0 0 {name=l80 lab=N2}
C {lab_pin.sym} 3720 -610 2 0 {name=l81 lab=WS3}
C {lab_pin.sym} 3720 -640 2 0 {name=l82 lab=W3}
C {sg13g2_pr/rppd.sym} 3940 -640 0 0 {name=RW3 w=0.5e-6 l=1950e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3940 -670 0 0 {name=l83 lab=WS3}
C {lab_pin.sym} 3940 -610 0 0 {name=l84 lab=W3}
C {sg13g2_pr/rhigh.sym} 4100 -640 0 0 {name=RWS3 w=0.5e-6 l=1700e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4100 -670 0 0 {name=l84b lab=N2}
C {lab_pin.sym} 4100 -610 0 0 {name=l84c lab=WS3}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 -380 0 0 {name=G1A l=33u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 80 -410 2 0 {name=l85 lab=VPIN}
C {lab_pin.sym} 40 -380 0 0 {name=l86 lab=N1}
C {lab_pin.sym} 80 -350 2 0 {name=l87 lab=G1}
C {lab_pin.sym} 80 -380 2 0 {name=l88 lab=W1}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -380 0 0 {name=G1B l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -410 2 0 {name=l89 lab=N1}
C {lab_pin.sym} 280 -380 0 0 {name=l90 lab=VPIN}
C {lab_pin.sym} 320 -350 2 0 {name=l91 lab=G1}
C {lab_pin.sym} 320 -380 2 0 {name=l92 lab=W1}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 -260 0 0 {name=G2A l=33u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 80 -290 2 0 {name=l93 lab=N1}
C {lab_pin.sym} 40 -260 0 0 {name=l94 lab=N2}
C {lab_pin.sym} 80 -230 2 0 {name=l95 lab=G2}
C {lab_pin.sym} 80 -260 2 0 {name=l96 lab=W2}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -260 0 0 {name=G2B l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -290 2 0 {name=l97 lab=N2}
C {lab_pin.sym} 280 -260 0 0 {name=l98 lab=N1}
C {lab_pin.sym} 320 -230 2 0 {name=l99 lab=G2}
C {lab_pin.sym} 320 -260 2 0 {name=l100 lab=W2}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 -140 0 0 {name=G3A l=33u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 80 -170 2 0 {name=l101 lab=N2}
C {lab_pin.sym} 40 -140 0 0 {name=l102 lab=VRAIL}
C {lab_pin.sym} 80 -110 2 0 {name=l103 lab=G3}
C {lab_pin.sym} 80 -140 2 0 {name=l104 lab=W3}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -140 0 0 {name=G3B l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -170 2 0 {name=l105 lab=VRAIL}
C {lab_pin.sym} 280 -140 0 0 {name=l106 lab=N2}
C {lab_pin.sym} 320 -110 2 0 {name=l107 lab=G3}
C {lab_pin.sym} 320 -140 2 0 {name=l108 lab=W3}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 -380 0 0 {name=C1A l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -410 2 0 {name=l109 lab=VPIN}
C {lab_pin.sym} 1740 -380 0 0 {name=l110 lab=C1}
C {lab_pin.sym} 1780 -350 2 0 {name=l111 lab=C1}
C {lab_pin.sym} 1780 -380 2 0 {name=l112 lab=W1}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -380 0 0 {name=C1B l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -410 2 0 {name=l113 lab=C1}
C {lab_pin.sym} 1980 -380 0 0 {name=l114 lab=G1}
C {lab_pin.sym} 2020 -350 2 0 {name=l115 lab=G1}
C {lab_pin.sym} 2020 -380 2 0 {name=l116 lab=W1}
C {sg13g2_pr/rhigh.sym} 2240 -380 0 0 {name=C1R w=0.5e-6 l=680e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2240 -410 0 0 {name=l117 lab=C1}
C {lab_pin.sym} 2240 -350 0 0 {name=l118 lab=G1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 -260 0 0 {name=C2A l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -290 2 0 {name=l119 lab=N1}
C {lab_pin.sym} 1740 -260 0 0 {name=l120 lab=C2}
C {lab_pin.sym} 1780 -230 2 0 {name=l121 lab=C2}
C {lab_pin.sym} 1780 -260 2 0 {name=l122 lab=W2}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -260 0 0 {name=C2B l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -290 2 0 {name=l123 lab=C2}
C {lab_pin.sym} 1980 -260 0 0 {name=l124 lab=G2}
C {lab_pin.sym} 2020 -230 2 0 {name=l125 lab=G2}
C {lab_pin.sym} 2020 -260 2 0 {name=l126 lab=W2}
C {sg13g2_pr/rhigh.sym} 2240 -260 0 0 {name=C2R w=0.5e-6 l=680e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2240 -290 0 0 {name=l127 lab=C2}
C {lab_pin.sym} 2240 -230 0 0 {name=l128 lab=G2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 -140 0 0 {name=C3A l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -170 2 0 {name=l129 lab=N2}
C {lab_pin.sym} 1740 -140 0 0 {name=l130 lab=C3}
C {lab_pin.sym} 1780 -110 2 0 {name=l131 lab=C3}
C {lab_pin.sym} 1780 -140 2 0 {name=l132 lab=W3}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -140 0 0 {name=C3B l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -170 2 0 {name=l133 lab=C3}
C {lab_pin.sym} 1980 -140 0 0 {name=l134 lab=G3}
C {lab_pin.sym} 2020 -110 2 0 {name=l135 lab=G3}
C {lab_pin.sym} 2020 -140 2 0 {name=l136 lab=W3}
C {sg13g2_pr/rhigh.sym} 2240 -140 0 0 {name=C3R w=0.5e-6 l=680e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2240 -170 0 0 {name=l137 lab=C3}
C {lab_pin.sym} 2240 -110 0 0 {name=l138 lab=G3}
C {sg13g2_pr/rhigh.sym} 3760 -420 0 0 {name=K1 w=0.5e-6 l=68e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3760 -450 0 0 {name=l139 lab=VPIN}
C {lab_pin.sym} 3760 -390 0 0 {name=l140 lab=K1}
C {sg13g2_pr/rhigh.sym} 3760 -330 0 0 {name=K2 w=0.5e-6 l=68e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3760 -360 0 0 {name=l141 lab=K1}
C {lab_pin.sym} 3760 -300 0 0 {name=l142 lab=K2}
C {sg13g2_pr/rhigh.sym} 3760 -240 0 0 {name=K3 w=0.5e-6 l=68e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3760 -270 0 0 {name=l143 lab=K2}
C {lab_pin.sym} 3760 -210 0 0 {name=l144 lab=K3}
C {sg13g2_pr/rhigh.sym} 3760 -150 0 0 {name=K4 w=0.5e-6 l=68e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3760 -180 0 0 {name=l145 lab=K3}
C {lab_pin.sym} 3760 -120 0 0 {name=l146 lab=K4}
C {sg13g2_pr/rhigh.sym} 3760 -60 0 0 {name=K5 w=0.5e-6 l=68e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3760 -90 0 0 {name=l147 lab=K4}
C {lab_pin.sym} 3760 -30 0 0 {name=l148 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 -330 0 0 {name=KA l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 -360 2 0 {name=l149 lab=K2}
C {lab_pin.sym} 3480 -330 0 0 {name=l150 lab=K2}
C {lab_pin.sym} 3520 -300 2 0 {name=l151 lab=K1}
C {lab_pin.sym} 3520 -330 2 0 {name=l152 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 -240 0 0 {name=KB l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 -270 2 0 {name=l153 lab=K3}
C {lab_pin.sym} 3480 -240 0 0 {name=l154 lab=K3}
C {lab_pin.sym} 3520 -210 2 0 {name=l155 lab=K2}
C {lab_pin.sym} 3520 -240 2 0 {name=l156 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 -150 0 0 {name=KC l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 -180 2 0 {name=l157 lab=K4}
C {lab_pin.sym} 3480 -150 0 0 {name=l158 lab=K4}
C {lab_pin.sym} 3520 -120 2 0 {name=l159 lab=K3}
C {lab_pin.sym} 3520 -150 2 0 {name=l160 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 -60 0 0 {name=KD l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 -90 2 0 {name=l161 lab=VSS}
C {lab_pin.sym} 3480 -60 0 0 {name=l162 lab=VSS}
C {lab_pin.sym} 3520 -30 2 0 {name=l163 lab=K4}
C {lab_pin.sym} 3520 -60 2 0 {name=l164 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 120 0 0 {name=BD1 l=0.5u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 80 90 2 0 {name=l165 lab=G1}
C {lab_pin.sym} 40 120 0 0 {name=l166 lab=D1C}
C {lab_pin.sym} 80 150 2 0 {name=l167 lab=D1C}
C {lab_pin.sym} 80 120 2 0 {name=l168 lab=W1}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 240 0 0 {name=M1C l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 80 210 2 0 {name=l169 lab=D1C}
C {lab_pin.sym} 40 240 0 0 {name=l170 lab=K1}
C {lab_pin.sym} 80 270 2 0 {name=l171 lab=D1B}
C {lab_pin.sym} 80 240 2 0 {name=l172 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 360 0 0 {name=M1B l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 80 330 2 0 {name=l173 lab=D1B}
C {lab_pin.sym} 40 360 0 0 {name=l174 lab=K2}
C {lab_pin.sym} 80 390 2 0 {name=l175 lab=D1E}
C {lab_pin.sym} 80 360 2 0 {name=l176 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 480 0 0 {name=M1E l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 80 450 2 0 {name=l177 lab=D1E}
C {lab_pin.sym} 40 480 0 0 {name=l178 lab=K3}
C {lab_pin.sym} 80 510 2 0 {name=l179 lab=D1A}
C {lab_pin.sym} 80 480 2 0 {name=l180 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 600 0 0 {name=M1S l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 80 570 2 0 {name=l181 lab=D1A}
C {lab_pin.sym} 40 600 0 0 {name=l182 lab=CON}
C {lab_pin.sym} 80 630 2 0 {name=l183 lab=D1S}
C {lab_pin.sym} 80 600 2 0 {name=l184 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 720 0 0 {name=M1H l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 80 690 2 0 {name=l185 lab=D1S}
C {lab_pin.sym} 40 720 0 0 {name=l186 lab=VBN}
C {lab_pin.sym} 80 750 2 0 {name=l187 lab=VSS}
C {lab_pin.sym} 80 720 2 0 {name=l188 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 600 0 0 {name=M1X l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 570 2 0 {name=l189 lab=D1A}
C {lab_pin.sym} 280 600 0 0 {name=l190 lab=BOOST}
C {lab_pin.sym} 320 630 2 0 {name=l191 lab=D1X}
C {lab_pin.sym} 320 600 2 0 {name=l192 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 720 0 0 {name=M1Y l=4u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 690 2 0 {name=l193 lab=D1X}
C {lab_pin.sym} 280 720 0 0 {name=l194 lab=VBN}
C {lab_pin.sym} 320 750 2 0 {name=l195 lab=VSS}
C {lab_pin.sym} 320 720 2 0 {name=l196 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 120 0 0 {name=BD2 l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 90 2 0 {name=l197 lab=G2}
C {lab_pin.sym} 1740 120 0 0 {name=l198 lab=D2C}
C {lab_pin.sym} 1780 150 2 0 {name=l199 lab=D2C}
C {lab_pin.sym} 1780 120 2 0 {name=l200 lab=W2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 240 0 0 {name=M2C l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 210 2 0 {name=l201 lab=D2C}
C {lab_pin.sym} 1740 240 0 0 {name=l202 lab=K2}
C {lab_pin.sym} 1780 270 2 0 {name=l203 lab=D2B}
C {lab_pin.sym} 1780 240 2 0 {name=l204 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 360 0 0 {name=M2B l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 330 2 0 {name=l205 lab=D2B}
C {lab_pin.sym} 1740 360 0 0 {name=l206 lab=K3}
C {lab_pin.sym} 1780 390 2 0 {name=l207 lab=D2A}
C {lab_pin.sym} 1780 360 2 0 {name=l208 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 480 0 0 {name=M2S l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 450 2 0 {name=l209 lab=D2A}
C {lab_pin.sym} 1740 480 0 0 {name=l210 lab=CON}
C {lab_pin.sym} 1780 510 2 0 {name=l211 lab=D2S}
C {lab_pin.sym} 1780 480 2 0 {name=l212 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 600 0 0 {name=M2H l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 570 2 0 {name=l213 lab=D2S}
C {lab_pin.sym} 1740 600 0 0 {name=l214 lab=VBN}
C {lab_pin.sym} 1780 630 2 0 {name=l215 lab=VSS}
C {lab_pin.sym} 1780 600 2 0 {name=l216 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 480 0 0 {name=M2X l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 450 2 0 {name=l217 lab=D2A}
C {lab_pin.sym} 1980 480 0 0 {name=l218 lab=BOOST}
C {lab_pin.sym} 2020 510 2 0 {name=l219 lab=D2X}
C {lab_pin.sym} 2020 480 2 0 {name=l220 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 600 0 0 {name=M2Y l=4u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 570 2 0 {name=l221 lab=D2X}
C {lab_pin.sym} 1980 600 0 0 {name=l222 lab=VBN}
C {lab_pin.sym} 2020 630 2 0 {name=l223 lab=VSS}
C {lab_pin.sym} 2020 600 2 0 {name=l224 lab=VSS}
C {sg13g2_pr/rppd.sym} 3460 120 0 0 {name=RD3 w=0.5e-6 l=20e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3460 90 0 0 {name=l225 lab=G3}
C {lab_pin.sym} 3460 150 0 0 {name=l226 lab=D3C}
C {sg13g2_pr/sg13_hv_nmos.sym} 3460 240 0 0 {name=M3B l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3480 210 2 0 {name=l227 lab=D3C}
C {lab_pin.sym} 3440 240 0 0 {name=l228 lab=KD}
C {lab_pin.sym} 3480 270 2 0 {name=l229 lab=D3A}
C {lab_pin.sym} 3480 240 2 0 {name=l230 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3460 360 0 0 {name=M3S l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3480 330 2 0 {name=l231 lab=D3A}
C {lab_pin.sym} 3440 360 0 0 {name=l232 lab=CON}
C {lab_pin.sym} 3480 390 2 0 {name=l233 lab=D3S}
C {lab_pin.sym} 3480 360 2 0 {name=l234 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3460 480 0 0 {name=M3H l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3480 450 2 0 {name=l235 lab=D3S}
C {lab_pin.sym} 3440 480 0 0 {name=l236 lab=VBN}
C {lab_pin.sym} 3480 510 2 0 {name=l237 lab=VSS}
C {lab_pin.sym} 3480 480 2 0 {name=l238 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3700 360 0 0 {name=M3X l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 330 2 0 {name=l239 lab=D3A}
C {lab_pin.sym} 3680 360 0 0 {name=l240 lab=BOOST}
C {lab_pin.sym} 3720 390 2 0 {name=l241 lab=D3X}
C {lab_pin.sym} 3720 360 2 0 {name=l242 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3700 480 0 0 {name=M3Y l=4u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 450 2 0 {name=l243 lab=D3X}
C {lab_pin.sym} 3680 480 0 0 {name=l244 lab=VBN}
C {lab_pin.sym} 3720 510 2 0 {name=l245 lab=VSS}
C {lab_pin.sym} 3720 480 2 0 {name=l246 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 1020 0 0 {name=PU l=0.5u w=200u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 80 990 2 0 {name=l247 lab=VPIN}
C {lab_pin.sym} 40 1020 0 0 {name=l248 lab=PG}
C {lab_pin.sym} 80 1050 2 0 {name=l249 lab=G1}
C {lab_pin.sym} 80 1020 2 0 {name=l250 lab=W1}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 1200 0 0 {name=PGA l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 80 1170 2 0 {name=l251 lab=VPIN}
C {lab_pin.sym} 40 1200 0 0 {name=l252 lab=G1}
C {lab_pin.sym} 80 1230 2 0 {name=l253 lab=PG}
C {lab_pin.sym} 80 1200 2 0 {name=l254 lab=W1}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 1320 0 0 {name=PGB l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 80 1290 2 0 {name=l255 lab=G1}
C {lab_pin.sym} 40 1320 0 0 {name=l256 lab=VPIN}
C {lab_pin.sym} 80 1350 2 0 {name=l257 lab=PG}
C {lab_pin.sym} 80 1320 2 0 {name=l258 lab=W1}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1200 0 0 {name=CPA l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1170 2 0 {name=l259 lab=VPIN}
C {lab_pin.sym} 280 1200 0 0 {name=l260 lab=CP}
C {lab_pin.sym} 320 1230 2 0 {name=l261 lab=CP}
C {lab_pin.sym} 320 1200 2 0 {name=l262 lab=W1}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1320 0 0 {name=CPB l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1290 2 0 {name=l263 lab=CP}
C {lab_pin.sym} 280 1320 0 0 {name=l264 lab=PG}
C {lab_pin.sym} 320 1350 2 0 {name=l265 lab=PG}
C {lab_pin.sym} 320 1320 2 0 {name=l266 lab=W1}
C {sg13g2_pr/rhigh.sym} 300 1440 0 0 {name=CPR w=0.5e-6 l=680e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1410 0 0 {name=l267 lab=CP}
C {lab_pin.sym} 300 1470 0 0 {name=l268 lab=PG}
C {sg13g2_pr/rhigh.sym} 60 1560 0 0 {name=RPG w=0.5e-6 l=340e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 60 1530 0 0 {name=l269 lab=WS1}
C {lab_pin.sym} 60 1590 0 0 {name=l270 lab=PG}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 1020 0 0 {name=BDP l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 990 2 0 {name=l271 lab=PG}
C {lab_pin.sym} 1080 1020 0 0 {name=l272 lab=DPC}
C {lab_pin.sym} 1120 1050 2 0 {name=l273 lab=DPC}
C {lab_pin.sym} 1120 1020 2 0 {name=l274 lab=W1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 1140 0 0 {name=MPC l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1110 2 0 {name=l275 lab=DPC}
C {lab_pin.sym} 1080 1140 0 0 {name=l276 lab=K2}
C {lab_pin.sym} 1120 1170 2 0 {name=l277 lab=DPB}
C {lab_pin.sym} 1120 1140 2 0 {name=l278 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 1260 0 0 {name=MPB l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1230 2 0 {name=l279 lab=DPB}
C {lab_pin.sym} 1080 1260 0 0 {name=l280 lab=K2}
C {lab_pin.sym} 1120 1290 2 0 {name=l281 lab=DPE}
C {lab_pin.sym} 1120 1260 2 0 {name=l282 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 1380 0 0 {name=MPE l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1350 2 0 {name=l283 lab=DPE}
C {lab_pin.sym} 1080 1380 0 0 {name=l284 lab=K3}
C {lab_pin.sym} 1120 1410 2 0 {name=l285 lab=DPA}
C {lab_pin.sym} 1120 1380 2 0 {name=l286 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 1500 0 0 {name=MPS l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1470 2 0 {name=l287 lab=DPA}
C {lab_pin.sym} 1080 1500 0 0 {name=l288 lab=PUON}
C {lab_pin.sym} 1120 1530 2 0 {name=l289 lab=DPS}
C {lab_pin.sym} 1120 1500 2 0 {name=l290 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 1620 0 0 {name=MPH l=4u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1590 2 0 {name=l291 lab=DPS}
C {lab_pin.sym} 1080 1620 0 0 {name=l292 lab=VBN}
C {lab_pin.sym} 1120 1650 2 0 {name=l293 lab=VSS}
C {lab_pin.sym} 1120 1620 2 0 {name=l294 lab=VSS}
C {sg13g2_pr/rhigh.sym} 1760 1020 0 0 {name=RV1 w=0.5e-6 l=700e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760 990 0 0 {name=l295 lab=VCTL}
C {lab_pin.sym} 1760 1050 0 0 {name=l296 lab=KD}
C {sg13g2_pr/rhigh.sym} 1760 1120 0 0 {name=RV2 w=0.5e-6 l=700e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760 1090 0 0 {name=l297 lab=KD}
C {lab_pin.sym} 1760 1150 0 0 {name=l298 lab=VRAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 1320 0 0 {name=MR l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 1290 2 0 {name=l299 lab=VRAIL}
C {lab_pin.sym} 1740 1320 0 0 {name=l300 lab=X}
C {sg13g2_pr/rhigh.sym} 1760 1460 0 0 {name=RX1 w=0.5e-6 l=612e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760 1430 0 0 {name=l347 lab=VRAIL}
C {lab_pin.sym} 1760 1490 0 0 {name=l348 lab=X}
C {sg13g2_pr/rhigh.sym} 1760 1560 0 0 {name=RX2 w=0.5e-6 l=748e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760 1530 0 0 {name=l349 lab=X}
C {lab_pin.sym} 1760 1590 0 0 {name=l350 lab=N1}
C {sg13g2_pr/cap_cmim.sym} 1900 1460 0 0 {name=CX1 model=cap_cmim w=19.1e-6 l=19.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1900 1430 0 0 {name=l351 lab=VRAIL}
C {lab_pin.sym} 1900 1490 0 0 {name=l352 lab=X}
C {sg13g2_pr/cap_cmim.sym} 1900 1560 0 0 {name=CX2 model=cap_cmim w=17.3e-6 l=17.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1900 1530 0 0 {name=l353 lab=X}
C {lab_pin.sym} 1900 1590 0 0 {name=l354 lab=N1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 1720 0 0 {name=MR2 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 1690 2 0 {name=l355 lab=N2}
C {lab_pin.sym} 1740 1720 0 0 {name=l356 lab=Y}
C {lab_pin.sym} 1780 1750 2 0 {name=l357 lab=G2}
C {lab_pin.sym} 1780 1720 2 0 {name=l358 lab=W2}
C {sg13g2_pr/rhigh.sym} 1760 1860 0 0 {name=RY1 w=0.5e-6 l=612e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760 1830 0 0 {name=l359 lab=N2}
C {lab_pin.sym} 1760 1890 0 0 {name=l360 lab=Y}
C {sg13g2_pr/rhigh.sym} 1760 1960 0 0 {name=RY2 w=0.5e-6 l=748e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760 1930 0 0 {name=l361 lab=Y}
C {lab_pin.sym} 1760 1990 0 0 {name=l362 lab=VPIN}
C {sg13g2_pr/cap_cmim.sym} 1900 1860 0 0 {name=CY1 model=cap_cmim w=19.1e-6 l=19.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1900 1830 0 0 {name=l363 lab=N2}
C {lab_pin.sym} 1900 1890 0 0 {name=l364 lab=Y}
C {sg13g2_pr/cap_cmim.sym} 1900 1960 0 0 {name=CY2 model=cap_cmim w=17.3e-6 l=17.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1900 1930 0 0 {name=l365 lab=Y}
C {lab_pin.sym} 1900 1990 0 0 {name=l366 lab=VPIN}
T {MR2 does for G2 what MR does for G3: it ties G2 to N2 whenever N2 is above VPIN,
that is whenever P1 blocks a reverse voltage, even while P2 and P3 both conduct and N1
follows the rail. Its gate Y sits 0.45 of the way from N2 to VPIN, compensated like X.} 2100 1700 0 0 0.2 0.2 {}
C {lab_pin.sym} 1780 1350 2 0 {name=l301 lab=G3}
C {lab_pin.sym} 1780 1320 2 0 {name=l302 lab=W3}
C {sg13g2_pr/sg13_hv_nmos.sym} 3460 1020 0 0 {name=MDC l=0.5u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3480 990 2 0 {name=l303 lab=VRAIL}
C {lab_pin.sym} 3440 1020 0 0 {name=l304 lab=KD}
C {lab_pin.sym} 3480 1050 2 0 {name=l305 lab=DD}
C {lab_pin.sym} 3480 1020 2 0 {name=l306 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3460 1140 0 0 {name=MDS l=2u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3480 1110 2 0 {name=l307 lab=DD}
C {lab_pin.sym} 3440 1140 0 0 {name=l308 lab=DISON}
C {lab_pin.sym} 3480 1170 2 0 {name=l309 lab=VSS}
C {lab_pin.sym} 3480 1140 2 0 {name=l310 lab=VSS}
C {sg13g2_pr/rhigh.sym} 300 1920 0 0 {name=T1 w=0.5e-6 l=400e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1890 0 0 {name=l311 lab=G1}
C {lab_pin.sym} 300 1950 0 0 {name=l312 lab=T2}
C {sg13g2_pr/rhigh.sym} 300 2040 0 0 {name=T2 w=0.5e-6 l=800e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 2010 0 0 {name=l313 lab=T2}
C {lab_pin.sym} 300 2070 0 0 {name=l314 lab=T3}
C {sg13g2_pr/rhigh.sym} 300 2160 0 0 {name=T3 w=0.5e-6 l=800e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 2130 0 0 {name=l315 lab=T3}
C {lab_pin.sym} 300 2190 0 0 {name=l316 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 60 1920 0 0 {name=CT1A model=cap_cmim w=19.6e-6 l=19.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 60 1890 0 0 {name=l900 lab=G1}
C {lab_pin.sym} 60 1950 0 0 {name=l901 lab=T2}
C {sg13g2_pr/cap_cmim.sym} -60 1920 0 0 {name=CT1B model=cap_cmim w=19.6e-6 l=19.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -60 1890 0 0 {name=l902 lab=G1}
C {lab_pin.sym} -60 1950 0 0 {name=l903 lab=T2}
C {sg13g2_pr/cap_cmim.sym} -180 1920 0 0 {name=CT1C model=cap_cmim w=19.6e-6 l=19.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -180 1890 0 0 {name=l904 lab=G1}
C {lab_pin.sym} -180 1950 0 0 {name=l905 lab=T2}
C {sg13g2_pr/cap_cmim.sym} -300 1920 0 0 {name=CT1D model=cap_cmim w=19.6e-6 l=19.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -300 1890 0 0 {name=l906 lab=G1}
C {lab_pin.sym} -300 1950 0 0 {name=l907 lab=T2}
C {sg13g2_pr/cap_cmim.sym} -420 1920 0 0 {name=CT1E model=cap_cmim w=19.6e-6 l=19.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -420 1890 0 0 {name=l930 lab=G1}
C {lab_pin.sym} -420 1950 0 0 {name=l931 lab=T2}
C {sg13g2_pr/cap_cmim.sym} 60 2040 0 0 {name=CT2A model=cap_cmim w=19.6e-6 l=19.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 60 2010 0 0 {name=l910 lab=T2}
C {lab_pin.sym} 60 2070 0 0 {name=l911 lab=T3}
C {sg13g2_pr/cap_cmim.sym} -60 2040 0 0 {name=CT2B model=cap_cmim w=19.6e-6 l=19.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -60 2010 0 0 {name=l912 lab=T2}
C {lab_pin.sym} -60 2070 0 0 {name=l913 lab=T3}
C {sg13g2_pr/cap_cmim.sym} 60 2160 0 0 {name=CT3A model=cap_cmim w=19.6e-6 l=19.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 60 2130 0 0 {name=l920 lab=T3}
C {lab_pin.sym} 60 2190 0 0 {name=l921 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -60 2160 0 0 {name=CT3B model=cap_cmim w=19.6e-6 l=19.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -60 2130 0 0 {name=l922 lab=T3}
C {lab_pin.sym} -60 2190 0 0 {name=l923 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 2320 0 0 {name=D1 l=0.5u w=200u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 2290 2 0 {name=l323 lab=G1}
C {lab_pin.sym} 1740 2320 0 0 {name=l324 lab=HD2A}
C {lab_pin.sym} 1780 2350 2 0 {name=l325 lab=HD2A}
C {lab_pin.sym} 1780 2320 2 0 {name=l326 lab=W1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 2560 0 0 {name=F2 l=0.5u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 2530 2 0 {name=l327 lab=HD2}
C {lab_pin.sym} 1740 2560 0 0 {name=l328 lab=T2}
C {lab_pin.sym} 1780 2590 2 0 {name=l329 lab=G2}
C {lab_pin.sym} 1780 2560 2 0 {name=l330 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 2320 0 0 {name=D3 l=0.5u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2290 2 0 {name=l331 lab=G2}
C {lab_pin.sym} 1980 2320 0 0 {name=l332 lab=HD3}
C {lab_pin.sym} 2020 2350 2 0 {name=l333 lab=HD3}
C {lab_pin.sym} 2020 2320 2 0 {name=l334 lab=W2}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 2440 0 0 {name=F3 l=0.5u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2410 2 0 {name=l335 lab=HD3}
C {lab_pin.sym} 1980 2440 0 0 {name=l336 lab=T3}
C {lab_pin.sym} 2020 2470 2 0 {name=l337 lab=G3}
C {lab_pin.sym} 2020 2440 2 0 {name=l338 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 2320 0 0 {name=Q3A l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 2290 2 0 {name=l339 lab=G3}
C {lab_pin.sym} 2220 2320 0 0 {name=l340 lab=Q3}
C {lab_pin.sym} 2260 2350 2 0 {name=l341 lab=Q3}
C {lab_pin.sym} 2260 2320 2 0 {name=l342 lab=W3}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 2440 0 0 {name=Q3B l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 2410 2 0 {name=l343 lab=Q3}
C {lab_pin.sym} 2220 2440 0 0 {name=l344 lab=T3}
C {lab_pin.sym} 2260 2470 2 0 {name=l345 lab=T3}
C {lab_pin.sym} 2260 2440 2 0 {name=l346 lab=W3}
C {sg13g2_pr/rhigh.sym} 1760 2680 0 0 {name=RH2 w=0.5e-6 l=680e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760 2650 0 0 {name=l346a lab=HD2}
C {lab_pin.sym} 1760 2710 0 0 {name=l346b lab=N1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 2440 0 0 {name=D1B l=0.5u w=200u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 2410 2 0 {name=l346c lab=HD2A}
C {lab_pin.sym} 1740 2440 0 0 {name=l346d lab=HD2}
C {lab_pin.sym} 1780 2470 2 0 {name=l346e lab=HD2}
C {lab_pin.sym} 1780 2440 2 0 {name=l346f lab=W1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 600 0 0 {name=KE l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 570 2 0 {name=lKEd lab=D2C}
C {lab_pin.sym} 2580 600 0 0 {name=lKEg lab=D2C}
C {lab_pin.sym} 2620 630 2 0 {name=lKEs lab=KE}
C {lab_pin.sym} 2620 600 2 0 {name=lKEb lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 720 0 0 {name=KF l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 690 2 0 {name=lKFd lab=KE}
C {lab_pin.sym} 2580 720 0 0 {name=lKFg lab=KE}
C {lab_pin.sym} 2620 750 2 0 {name=lKFs lab=K2}
C {lab_pin.sym} 2620 720 2 0 {name=lKFb lab=VSS}
T {KE, KF lift K2 when D2C is two thresholds above it: with the rail held at 3.3 V and the pin
falling to 0, MR2 takes G2 to the rail while K2 follows the pin down, and M2C saw 3.24 V from
gate to drain; off in operation, where D2C is at most 0.2 V above K2} 2680 560 0 0 0.2 0.2 {}
