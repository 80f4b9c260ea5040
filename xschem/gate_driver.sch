v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Gate driver} -300 -560 0 0 0.5 0.5 {}
T {ready: NA, two unit sinks (RS on VBN) in series with UV against 4 MOhm of rhigh from VCTL
(0.5 uA at 2 V); with the bias off nothing but RU acts on NA, so NR stays high and holds CON
low whatever the leakage. UVLOW, the undervoltage comparator, is high below a pin of 2.5 V and
also while VCTL is too low for the comparator to work, which is why it is taken inverted:
then UV is off and UP (0.3u/4u, 2 uA) lifts NA in about 50 ns, so CON also lets go in a
power-down before the gates, a clamp voltage below the pin, are driven below VSS. Glitches
of tens of ns on UVLOW (comparator kickback as CON switches) move NA by under 0.2 V.
CNA (0.49 pF) carries NA up with VCTL: when the pin returns from -5 V, VCTL rises at
about 1 V/us, and through RU alone NA lagged it by 0.4 V, so the Schmitt read ready with
the bias off and CON rose for 0.5 us at a pin of 1.8 V. Below about 1.4 V of VCTL the
Schmitt's 0.3u/10u devices cannot drive NAB, which then rides up with VCTL on its
junctions; SNX (1u/1u) pulls NAB down as soon as NA is a threshold above VSS, so NR
holds CON off. With the bias running NA sits near VSS and SNX is off} 0 -680 0 0 0.2 0.2 {}
T {Schmitt SP1 to SN3, all 0.3u/10u: under 1 uA while NA crosses slowly as the bias starts;
an ordinary gate there drew enough crowbar current to sag VCTL by 0.2 V through its
100 kOhm feed, and CON chattered} 400 -560 0 0 0.2 0.2 {}
T {CON = NOR(CMP, NR), buffered; PUON and DISON are its complement,
sized for the discharge gate of about 60 fF} 0 -80 0 0 0.2 0.2 {}
T {boost one-shot: a quarter unit into 1 pF holds BOOST for about 5 us after CON rises;
the 0.3u/10u inverter draws under 1 uA while DLY crosses it slowly, so VCTL does not sag;
CONB empties the capacitor at once when CON falls} 0 520 0 0 0.2 0.2 {}
T {FLAG = NOR(NR, CMPB): high only for an overvoltage seen by a running control path;
the last inverter is current-limited to a few uA: charging the 1 pF load faster
would pull its 2 pC out of VCTL, which the 100 kOhm feed cannot replace quickly} 0 1120 0 0 0.2 0.2 {}
C {iopin.sym} -260 -480 0 0 {name=p1 lab=VCTL}
C {iopin.sym} -260 -450 0 0 {name=p2 lab=VSS}
C {ipin.sym} -260 -420 0 0 {name=p3 lab=VBN}
C {ipin.sym} -260 -390 0 0 {name=p4 lab=VBP}
C {ipin.sym} -260 -360 0 0 {name=p5 lab=CMP}
C {opin.sym} -260 -330 0 0 {name=p6 lab=CON}
C {opin.sym} -260 -300 0 0 {name=p7 lab=BOOST}
C {opin.sym} -260 -270 0 0 {name=p8 lab=PUON}
C {opin.sym} -260 -240 0 0 {name=p9 lab=DISON}
C {opin.sym} -260 -210 0 0 {name=p10 lab=FLAG}
C {ipin.sym} -260 -180 0 0 {name=p11 lab=UVLOW}
C {opin.sym} -260 -150 0 0 {name=p12 lab=UVOK}
C {sg13g2_pr/cap_cmim.sym} -120 -400 0 0 {name=CNA model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -120 -430 0 0 {name=lCNAt lab=VCTL}
C {lab_pin.sym} -120 -370 0 0 {name=lCNAb lab=NA}
C {sg13g2_pr/rhigh.sym} 20 -400 0 0 {name=RU w=0.5e-6 l=1470e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 -430 0 0 {name=l1 lab=VCTL}
C {lab_pin.sym} 20 -370 0 0 {name=l3 lab=NA}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -260 0 0 {name=RS l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -290 2 0 {name=l5 lab=NA}
C {lab_pin.sym} -20 -260 0 0 {name=l6 lab=VBN}
C {lab_pin.sym} 20 -230 2 0 {name=l7 lab=RSM}
C {lab_pin.sym} 20 -260 2 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=NCP1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 2 0 {name=l9 lab=VCTL}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=CMP}
C {lab_pin.sym} 20 30 2 0 {name=l11 lab=NCA}
C {lab_pin.sym} 20 0 2 0 {name=l12 lab=VCTL}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 100 0 0 {name=NCP2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 70 2 0 {name=l13 lab=NCA}
C {lab_pin.sym} -20 100 0 0 {name=l14 lab=NR}
C {lab_pin.sym} 20 130 2 0 {name=l15 lab=CONI}
C {lab_pin.sym} 20 100 2 0 {name=l16 lab=VCTL}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 220 0 0 {name=NCN1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 2 0 {name=l17 lab=CONI}
C {lab_pin.sym} -20 220 0 0 {name=l18 lab=CMP}
C {lab_pin.sym} 20 250 2 0 {name=l19 lab=VSS}
C {lab_pin.sym} 20 220 2 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 220 0 0 {name=NCN2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 190 2 0 {name=l21 lab=CONI}
C {lab_pin.sym} 180 220 0 0 {name=l22 lab=NR}
C {lab_pin.sym} 220 250 2 0 {name=l23 lab=VSS}
C {lab_pin.sym} 220 220 2 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=ICBP l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 2 0 {name=l25 lab=VCTL}
C {lab_pin.sym} 380 0 0 0 {name=l26 lab=CONI}
C {lab_pin.sym} 420 30 2 0 {name=l27 lab=CONB}
C {lab_pin.sym} 420 0 2 0 {name=l28 lab=VCTL}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 120 0 0 {name=ICBN l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 90 2 0 {name=l29 lab=CONB}
C {lab_pin.sym} 380 120 0 0 {name=l30 lab=CONI}
C {lab_pin.sym} 420 150 2 0 {name=l31 lab=VSS}
C {lab_pin.sym} 420 120 2 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=ICP l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 2 0 {name=l33 lab=VCTL}
C {lab_pin.sym} 580 0 0 0 {name=l34 lab=CONB}
C {lab_pin.sym} 620 30 2 0 {name=l35 lab=CON}
C {lab_pin.sym} 620 0 2 0 {name=l36 lab=VCTL}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 120 0 0 {name=ICN l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 90 2 0 {name=l37 lab=CON}
C {lab_pin.sym} 580 120 0 0 {name=l38 lab=CONB}
C {lab_pin.sym} 620 150 2 0 {name=l39 lab=VSS}
C {lab_pin.sym} 620 120 2 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=IPP l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 2 0 {name=l41 lab=VCTL}
C {lab_pin.sym} 780 0 0 0 {name=l42 lab=CON}
C {lab_pin.sym} 820 30 2 0 {name=l43 lab=PUON}
C {lab_pin.sym} 820 0 2 0 {name=l44 lab=VCTL}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 120 0 0 {name=IPN l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 90 2 0 {name=l45 lab=PUON}
C {lab_pin.sym} 780 120 0 0 {name=l46 lab=CON}
C {lab_pin.sym} 820 150 2 0 {name=l47 lab=VSS}
C {lab_pin.sym} 820 120 2 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 0 0 0 {name=IDP l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 2 0 {name=l49 lab=VCTL}
C {lab_pin.sym} 980 0 0 0 {name=l50 lab=CON}
C {lab_pin.sym} 1020 30 2 0 {name=l51 lab=DISON}
C {lab_pin.sym} 1020 0 2 0 {name=l52 lab=VCTL}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 120 0 0 {name=IDN l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 90 2 0 {name=l53 lab=DISON}
C {lab_pin.sym} 980 120 0 0 {name=l54 lab=CON}
C {lab_pin.sym} 1020 150 2 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1020 120 2 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 640 0 0 {name=TD l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 610 2 0 {name=l57 lab=DLY}
C {lab_pin.sym} -20 640 0 0 {name=l58 lab=CONB}
C {lab_pin.sym} 20 670 2 0 {name=l59 lab=VSS}
C {lab_pin.sym} 20 640 2 0 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 640 0 0 {name=TC l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 610 2 0 {name=l61 lab=VCTL}
C {lab_pin.sym} 180 640 0 0 {name=l62 lab=VBP}
C {lab_pin.sym} 220 670 2 0 {name=l63 lab=DLY}
C {lab_pin.sym} 220 640 2 0 {name=l64 lab=VCTL}
C {sg13g2_pr/cap_cmim.sym} 400 640 0 0 {name=CT model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 610 0 0 {name=l65 lab=DLY}
C {lab_pin.sym} 400 670 0 0 {name=l66 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 600 0 0 {name=IDLP l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 570 2 0 {name=l67 lab=VCTL}
C {lab_pin.sym} 580 600 0 0 {name=l68 lab=DLY}
C {lab_pin.sym} 620 630 2 0 {name=l69 lab=DLYB}
C {lab_pin.sym} 620 600 2 0 {name=l70 lab=VCTL}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 720 0 0 {name=IDLN l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 690 2 0 {name=l71 lab=DLYB}
C {lab_pin.sym} 580 720 0 0 {name=l72 lab=DLY}
C {lab_pin.sym} 620 750 2 0 {name=l73 lab=VSS}
C {lab_pin.sym} 620 720 2 0 {name=l74 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 600 0 0 {name=NBP1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 570 2 0 {name=l75 lab=VCTL}
C {lab_pin.sym} 780 600 0 0 {name=l76 lab=CON}
C {lab_pin.sym} 820 630 2 0 {name=l77 lab=BSTB}
C {lab_pin.sym} 820 600 2 0 {name=l78 lab=VCTL}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 600 0 0 {name=NBP2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 570 2 0 {name=l79 lab=VCTL}
C {lab_pin.sym} 980 600 0 0 {name=l80 lab=DLYB}
C {lab_pin.sym} 1020 630 2 0 {name=l81 lab=BSTB}
C {lab_pin.sym} 1020 600 2 0 {name=l82 lab=VCTL}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 760 0 0 {name=NBN1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 730 2 0 {name=l83 lab=BSTB}
C {lab_pin.sym} 780 760 0 0 {name=l84 lab=CON}
C {lab_pin.sym} 820 790 2 0 {name=l85 lab=NBA}
C {lab_pin.sym} 820 760 2 0 {name=l86 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 880 0 0 {name=NBN2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 850 2 0 {name=l87 lab=NBA}
C {lab_pin.sym} 780 880 0 0 {name=l88 lab=DLYB}
C {lab_pin.sym} 820 910 2 0 {name=l89 lab=VSS}
C {lab_pin.sym} 820 880 2 0 {name=l90 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 600 0 0 {name=IBP l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 570 2 0 {name=l91 lab=VCTL}
C {lab_pin.sym} 1180 600 0 0 {name=l92 lab=BSTB}
C {lab_pin.sym} 1220 630 2 0 {name=l93 lab=BOOST}
C {lab_pin.sym} 1220 600 2 0 {name=l94 lab=VCTL}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 720 0 0 {name=IBN l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 690 2 0 {name=l95 lab=BOOST}
C {lab_pin.sym} 1180 720 0 0 {name=l96 lab=BSTB}
C {lab_pin.sym} 1220 750 2 0 {name=l97 lab=VSS}
C {lab_pin.sym} 1220 720 2 0 {name=l98 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=ICMP l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 2 0 {name=l99 lab=VCTL}
C {lab_pin.sym} -20 1200 0 0 {name=l100 lab=CMP}
C {lab_pin.sym} 20 1230 2 0 {name=l101 lab=CMPB}
C {lab_pin.sym} 20 1200 2 0 {name=l102 lab=VCTL}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1320 0 0 {name=ICMN l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1290 2 0 {name=l103 lab=CMPB}
C {lab_pin.sym} -20 1320 0 0 {name=l104 lab=CMP}
C {lab_pin.sym} 20 1350 2 0 {name=l105 lab=VSS}
C {lab_pin.sym} 20 1320 2 0 {name=l106 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1200 0 0 {name=NFP1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1170 2 0 {name=l107 lab=VCTL}
C {lab_pin.sym} 180 1200 0 0 {name=l108 lab=NR}
C {lab_pin.sym} 220 1230 2 0 {name=l109 lab=NFA}
C {lab_pin.sym} 220 1200 2 0 {name=l110 lab=VCTL}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1300 0 0 {name=NFP2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1270 2 0 {name=l111 lab=NFA}
C {lab_pin.sym} 180 1300 0 0 {name=l112 lab=CMPB}
C {lab_pin.sym} 220 1330 2 0 {name=l113 lab=FLAGI}
C {lab_pin.sym} 220 1300 2 0 {name=l114 lab=VCTL}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1420 0 0 {name=NFN1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1390 2 0 {name=l115 lab=FLAGI}
C {lab_pin.sym} 180 1420 0 0 {name=l116 lab=NR}
C {lab_pin.sym} 220 1450 2 0 {name=l117 lab=VSS}
C {lab_pin.sym} 220 1420 2 0 {name=l118 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1420 0 0 {name=NFN2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1390 2 0 {name=l119 lab=FLAGI}
C {lab_pin.sym} 380 1420 0 0 {name=l120 lab=CMPB}
C {lab_pin.sym} 420 1450 2 0 {name=l121 lab=VSS}
C {lab_pin.sym} 420 1420 2 0 {name=l122 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1200 0 0 {name=IF1P l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1170 2 0 {name=l123 lab=VCTL}
C {lab_pin.sym} 580 1200 0 0 {name=l124 lab=FLAGI}
C {lab_pin.sym} 620 1230 2 0 {name=l125 lab=FLAGN}
C {lab_pin.sym} 620 1200 2 0 {name=l126 lab=VCTL}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1320 0 0 {name=IF1N l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1290 2 0 {name=l127 lab=FLAGN}
C {lab_pin.sym} 580 1320 0 0 {name=l128 lab=FLAGI}
C {lab_pin.sym} 620 1350 2 0 {name=l129 lab=VSS}
C {lab_pin.sym} 620 1320 2 0 {name=l130 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1200 0 0 {name=IF2P l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1170 2 0 {name=l131 lab=VCTL}
C {lab_pin.sym} 780 1200 0 0 {name=l132 lab=FLAGN}
C {lab_pin.sym} 820 1230 2 0 {name=l133 lab=FLAG}
C {lab_pin.sym} 820 1200 2 0 {name=l134 lab=VCTL}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1320 0 0 {name=IF2N l=4u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1290 2 0 {name=l135 lab=FLAG}
C {lab_pin.sym} 780 1320 0 0 {name=l136 lab=FLAGN}
C {lab_pin.sym} 820 1350 2 0 {name=l137 lab=VSS}
C {lab_pin.sym} 820 1320 2 0 {name=l138 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -420 0 0 {name=SP1 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -450 2 0 {name=lSP1s lab=VCTL}
C {lab_pin.sym} 380 -420 0 0 {name=lSP1g lab=NA}
C {lab_pin.sym} 420 -390 2 0 {name=lSP1d lab=SX}
C {lab_pin.sym} 420 -420 2 0 {name=lSP1b lab=VCTL}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -320 0 0 {name=SP2 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -350 2 0 {name=lSP2s lab=SX}
C {lab_pin.sym} 380 -320 0 0 {name=lSP2g lab=NA}
C {lab_pin.sym} 420 -290 2 0 {name=lSP2d lab=NAB}
C {lab_pin.sym} 420 -320 2 0 {name=lSP2b lab=VCTL}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 -320 0 0 {name=SP3 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -350 2 0 {name=lSP3s lab=SX}
C {lab_pin.sym} 540 -320 0 0 {name=lSP3g lab=NAB}
C {lab_pin.sym} 580 -290 2 0 {name=lSP3d lab=VSS}
C {lab_pin.sym} 580 -320 2 0 {name=lSP3b lab=VCTL}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -220 0 0 {name=SN2 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -250 2 0 {name=lSN2d lab=NAB}
C {lab_pin.sym} 380 -220 0 0 {name=lSN2g lab=NA}
C {lab_pin.sym} 420 -190 2 0 {name=lSN2s lab=SY}
C {lab_pin.sym} 420 -220 2 0 {name=lSN2b lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -120 0 0 {name=SN1 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -150 2 0 {name=lSN1d lab=SY}
C {lab_pin.sym} 380 -120 0 0 {name=lSN1g lab=NA}
C {lab_pin.sym} 420 -90 2 0 {name=lSN1s lab=VSS}
C {lab_pin.sym} 420 -120 2 0 {name=lSN1b lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 -220 0 0 {name=SN3 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -250 2 0 {name=lSN3d lab=VCTL}
C {lab_pin.sym} 540 -220 0 0 {name=lSN3g lab=NAB}
C {lab_pin.sym} 580 -190 2 0 {name=lSN3s lab=SY}
C {lab_pin.sym} 580 -220 2 0 {name=lSN3b lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -160 0 0 {name=UV l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -190 2 0 {name=lUVd lab=RSM}
C {lab_pin.sym} -20 -160 0 0 {name=lUVg lab=UVOK}
C {lab_pin.sym} 20 -130 2 0 {name=lUVs lab=VSS}
C {lab_pin.sym} 20 -160 2 0 {name=lUVb lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -420 0 0 {name=UP l=4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -450 2 0 {name=lUPs lab=VCTL}
C {lab_pin.sym} 180 -420 0 0 {name=lUPg lab=UVOK}
C {lab_pin.sym} 220 -390 2 0 {name=lUPd lab=NA}
C {lab_pin.sym} 220 -420 2 0 {name=lUPb lab=VCTL}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 -320 0 0 {name=NRP l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -350 2 0 {name=lNRPs lab=VCTL}
C {lab_pin.sym} 740 -320 0 0 {name=lNRPg lab=NAB}
C {lab_pin.sym} 780 -290 2 0 {name=lNRPd lab=NR}
C {lab_pin.sym} 780 -320 2 0 {name=lNRPb lab=VCTL}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 -120 0 0 {name=SNX l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -150 2 0 {name=lSNXd lab=NAB}
C {lab_pin.sym} 620 -120 0 0 {name=lSNXg lab=NA}
C {lab_pin.sym} 660 -90 2 0 {name=lSNXs lab=VSS}
C {lab_pin.sym} 660 -120 2 0 {name=lSNXb lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 780 -120 0 0 {name=CNB model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 -150 0 0 {name=lCNBt lab=NAB}
C {lab_pin.sym} 780 -90 0 0 {name=lCNBb lab=VSS}
T {CNB (74 fF) slows the Schmitt's flip at NAB to tens of
nanoseconds, so the step control follows it; with NAB flipping at
7 V/us, Newton diverged on that edge at slow_cold (doc/failures.md)} 820 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 -220 0 0 {name=NRN l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -250 2 0 {name=lNRNd lab=NR}
C {lab_pin.sym} 740 -220 0 0 {name=lNRNg lab=NAB}
C {lab_pin.sym} 780 -190 2 0 {name=lNRNs lab=VSS}
C {lab_pin.sym} 780 -220 2 0 {name=lNRNb lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -420 0 0 {name=UIP l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -450 2 0 {name=lUIPs lab=VCTL}
C {lab_pin.sym} 980 -420 0 0 {name=lUIPg lab=UVLOW}
C {lab_pin.sym} 1020 -390 2 0 {name=lUIPd lab=UVOK}
C {lab_pin.sym} 1020 -420 2 0 {name=lUIPb lab=VCTL}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -320 0 0 {name=UIN l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -350 2 0 {name=lUINd lab=UVOK}
C {lab_pin.sym} 980 -320 0 0 {name=lUINg lab=UVLOW}
C {lab_pin.sym} 1020 -290 2 0 {name=lUINs lab=VSS}
C {lab_pin.sym} 1020 -320 2 0 {name=lUINb lab=VSS}
