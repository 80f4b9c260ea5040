v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Beta-multiplier bias} -260 -660 0 0 0.5 0.5 {}
T {One unit: a consumer copies VBN with an sg13_hv_nmos 2u/4u (source and bulk on VSS),
or VBP with an sg13_hv_pmos 4u/4u (source and well on VCTL). About 0.8 uA at tt.
Start-up: M10 copies M1 and pulls the start-up node down; M5 copies M2 (source on tail)
and lifts it through the mirror M8/M9. Below about half the settled current M2 runs at a
higher density than M1, the node rises and M11 pulls VBP down. While the node is high, M7
switches in a further M2 copy (M6), so injection holds until M1 carries 0.4 to 0.75 of its
settled current; once released, the node rises again only below 0.1 to 0.4 of it.} -260 -600 0 0 0.2 0.2 {}
T {PMOS diode of one unit, copied by consumers;
L = 4u keeps the copy within 6% over 1.8 to 2.8 V} -420 -250 0 0 0.2 0.2 {}
T {one unit: returns the current to M1} 460 -215 0 0 0.2 0.2 {}
T {NMOS diode of one unit, copied by consumers} 460 -15 0 0 0.2 0.2 {}
T {K = 4: four units as four fingers of 2u} -330 40 0 0 0.2 0.2 {}
T {rppd, 4 x 56u at 0.5u, about 115 kOhm: sets the unit with K = 4.
Not rhigh: its -2300 ppm/K and +/-25% sheet spread stretch the unit
to about 6:1 over the corners, wider than the 3:1 that +/-50% allows;
rppd (+170 ppm/K, +/-10%) gives 2.0:1} -500 180 0 0 0.2 0.2 {}
T {copy of M2, twice M10: gate VBN, source on tail, so it reads the
same density as M2. Near zero current it carries twice M10; once
the core runs, about 0.45 of M10 (12 to 38 nA)} 960 -10 0 0 0.2 0.2 {}
T {further copy of M2, switched in by M7 while the node is high:
it moves the release from 0.1-0.4 to 0.4-0.75 of the settled current.
L = 7u keeps the release below the settled point at slow_cold, 2.8 V} 960 190 0 0 0.2 0.2 {}
T {switch of M6, gated by the start-up node} 1860 190 0 0 0.2 0.2 {}
T {mirror 1:1, long and narrow: its output lifts the start-up node.
The mirror node's leakage adds to the lift, so a core held near
zero by leakage on VBN still gets injection} 960 -250 0 0 0.2 0.2 {}
T {copy of M1, about 0.06 unit: pulls the start-up node down with
1.7 times the lift or more once the core runs; M8 and M9 then
draw 90 nA at most (fast_hot, VCTL 2.8 V)} 2760 -10 0 0 0.2 0.2 {}
T {injection: pulls VBP down while the node is high. Wide and short,
so it conducts well with the node at 0.7 V (slow_cold)} 2760 190 0 0 0.2 0.2 {}
T {limit, two long devices on VCTL: the injection stays at 4 uA or less,
so M2 stays in saturation; in triode M2 would leave tail low and
the copies would read a false low current} 3660 190 0 0 0.2 0.2 {}
T {about 7 fF from VCTL: lifts the node during a fast ramp, before the
mirror conducts. Not larger: a 1 V fall of VCTL in 10 ns would push
the node below VSS - 0.3 V (5 um: -0.6 V), and a rise would lift it
into injection and overshoot the unit by 1.5 uA} 2760 -250 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -200 0 0 {name=M8 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -230 2 0 {name=l25 lab=VCTL}
C {lab_pin.sym} 780 -200 0 0 {name=l26 lab=mirror}
C {lab_pin.sym} 820 -170 2 0 {name=l27 lab=mirror}
C {lab_pin.sym} 820 -200 2 0 {name=l28 lab=VCTL}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -200 0 0 {name=M9 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -230 2 0 {name=l29 lab=VCTL}
C {lab_pin.sym} 1680 -200 0 0 {name=l30 lab=mirror}
C {lab_pin.sym} 1720 -170 2 0 {name=l31 lab=startup}
C {lab_pin.sym} 1720 -200 2 0 {name=l32 lab=VCTL}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=M5 l=10u w=0.6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 2 0 {name=l33 lab=mirror}
C {lab_pin.sym} 780 0 0 0 {name=l34 lab=VBN}
C {lab_pin.sym} 820 30 2 0 {name=l35 lab=tail}
C {lab_pin.sym} 820 0 2 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 200 0 0 {name=M6 l=7u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 2 0 {name=l37 lab=extra}
C {lab_pin.sym} 780 200 0 0 {name=l38 lab=VBN}
C {lab_pin.sym} 820 230 2 0 {name=l39 lab=tail}
C {lab_pin.sym} 820 200 2 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 200 0 0 {name=M7 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 170 2 0 {name=l41 lab=mirror}
C {lab_pin.sym} 1680 200 0 0 {name=l42 lab=startup}
C {lab_pin.sym} 1720 230 2 0 {name=l43 lab=extra}
C {lab_pin.sym} 1720 200 2 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 0 0 0 {name=M10 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -30 2 0 {name=l45 lab=startup}
C {lab_pin.sym} 2580 0 0 0 {name=l46 lab=VBN}
C {lab_pin.sym} 2620 30 2 0 {name=l47 lab=VSS}
C {lab_pin.sym} 2620 0 2 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 200 0 0 {name=M11 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 170 2 0 {name=l49 lab=inject}
C {lab_pin.sym} 2580 200 0 0 {name=l50 lab=startup}
C {lab_pin.sym} 2620 230 2 0 {name=l51 lab=VSS}
C {lab_pin.sym} 2620 200 2 0 {name=l52 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2600 -200 0 0 {name=C1 model=cap_cmim w=2.2e-6 l=2.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2600 -230 0 0 {name=l53 lab=VCTL}
C {lab_pin.sym} 2600 -170 0 0 {name=l54 lab=startup}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 200 0 0 {name=M12 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 170 2 0 {name=l55 lab=limit}
C {lab_pin.sym} 3480 200 0 0 {name=l56 lab=VCTL}
C {lab_pin.sym} 3520 230 2 0 {name=l57 lab=inject}
C {lab_pin.sym} 3520 200 2 0 {name=l58 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 0 0 0 {name=M13 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 -30 2 0 {name=l59 lab=VBP}
C {lab_pin.sym} 3480 0 0 0 {name=l60 lab=VCTL}
C {lab_pin.sym} 3520 30 2 0 {name=l61 lab=limit}
C {lab_pin.sym} 3520 0 2 0 {name=l62 lab=VSS}
