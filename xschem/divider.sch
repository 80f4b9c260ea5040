v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Trip divider} -300 -560 0 0 0.5 0.5 {}
T {about 500 kOhm of rppd: 6.6 uA at 3.3 V. TAP is 0.3141 of VPIN at mid code,
so 1.20 V at a 3.82 V pin. All segments are rppd, so the ratio holds over corners.
RT is cut in two at UVTAP, 0.44 of VPIN at mid code, for the undervoltage comparator:
at its 2.4 V release UVTAP is 1.06 V, where that comparator's tail keeps 0.3 V at slow_cold.} 120 -460 0 0 0.2 0.2 {}
T {trim and hysteresis segments sit at the bottom, where a switch sees under 0.1 V:
RA (one 40 mV step) is shorted when TRIM0 is tied low, RC (two steps) is in only when
TRIM1 is tied low, RH (75 mV of hysteresis) is in only while CMP is high.
The 10u/0.5u switches, about 200 Ohm on, were taken out of RB.} 120 -40 0 0 0.2 0.2 {}
T {strap pull-ups: 0.3u/10u, about 1.3 uA each while a strap is tied to VSS} 520 300 0 0 0.2 0.2 {}
C {iopin.sym} -260 -480 0 0 {name=p1 lab=VPIN}
C {iopin.sym} -260 -450 0 0 {name=p2 lab=VSS}
C {iopin.sym} -260 -420 0 0 {name=p3 lab=VCTL}
C {ipin.sym} -260 -390 0 0 {name=p4 lab=CMP}
C {ipin.sym} -260 -360 0 0 {name=p5 lab=TRIM0}
C {ipin.sym} -260 -330 0 0 {name=p6 lab=TRIM1}
C {opin.sym} -260 -300 0 0 {name=p7 lab=TAP}
C {ipin.sym} -260 -270 0 0 {name=p8 lab=VREF}
C {opin.sym} -260 -240 0 0 {name=p9 lab=REFUV}
C {ipin.sym} -260 -210 0 0 {name=p10 lab=UVOK}
C {opin.sym} -260 -180 0 0 {name=p11 lab=UVTAP}
C {sg13g2_pr/rppd.sym} 0 -480 0 0 {name=RT1 w=1e-6 l=1081.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -510 0 0 {name=l1 lab=VPIN}
C {lab_pin.sym} 0 -450 0 0 {name=l1b lab=UVTAP}
C {sg13g2_pr/rppd.sym} 0 -400 0 0 {name=RT2 w=1e-6 l=244.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -430 0 0 {name=l1c lab=UVTAP}
C {lab_pin.sym} 0 -370 0 0 {name=l2 lab=TAP}
C {sg13g2_pr/rppd.sym} 0 -260 0 0 {name=RB w=1e-6 l=596.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -290 0 0 {name=l3 lab=TAP}
C {lab_pin.sym} 0 -230 0 0 {name=l4 lab=B1}
C {sg13g2_pr/rppd.sym} 0 -120 0 0 {name=RA w=1e-6 l=8.86e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -150 0 0 {name=l5 lab=B1}
C {lab_pin.sym} 0 -90 0 0 {name=l6 lab=B2}
C {sg13g2_pr/rppd.sym} 0 20 0 0 {name=RH w=1e-6 l=17.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -10 0 0 {name=l7 lab=B2}
C {lab_pin.sym} 0 50 0 0 {name=l8 lab=B3}
C {sg13g2_pr/rppd.sym} 0 160 0 0 {name=RC w=1e-6 l=18.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 130 0 0 {name=l9 lab=B3}
C {lab_pin.sym} 0 190 0 0 {name=l10 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -120 0 0 {name=SA l=0.5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -150 2 0 {name=l11 lab=B1}
C {lab_pin.sym} 180 -120 0 0 {name=l12 lab=T0B}
C {lab_pin.sym} 220 -90 2 0 {name=l13 lab=B2}
C {lab_pin.sym} 220 -120 2 0 {name=l14 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 20 0 0 {name=SH l=0.5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -10 2 0 {name=l15 lab=B2}
C {lab_pin.sym} 180 20 0 0 {name=l16 lab=CMPB}
C {lab_pin.sym} 220 50 2 0 {name=l17 lab=B3}
C {lab_pin.sym} 220 20 2 0 {name=l18 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 160 0 0 {name=SC l=0.5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 130 2 0 {name=l19 lab=B3}
C {lab_pin.sym} 180 160 0 0 {name=l20 lab=TRIM1}
C {lab_pin.sym} 220 190 2 0 {name=l21 lab=VSS}
C {lab_pin.sym} 220 160 2 0 {name=l22 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 380 0 0 {name=PU0 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 350 2 0 {name=l23 lab=VCTL}
C {lab_pin.sym} 580 380 0 0 {name=l24 lab=VSS}
C {lab_pin.sym} 620 410 2 0 {name=l25 lab=TRIM0}
C {lab_pin.sym} 620 380 2 0 {name=l26 lab=VCTL}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 380 0 0 {name=PU1 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 350 2 0 {name=l27 lab=VCTL}
C {lab_pin.sym} 780 380 0 0 {name=l28 lab=VSS}
C {lab_pin.sym} 820 410 2 0 {name=l29 lab=TRIM1}
C {lab_pin.sym} 820 380 2 0 {name=l30 lab=VCTL}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 560 0 0 {name=I0P l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 530 2 0 {name=l31 lab=VCTL}
C {lab_pin.sym} 580 560 0 0 {name=l32 lab=TRIM0}
C {lab_pin.sym} 620 590 2 0 {name=l33 lab=T0B}
C {lab_pin.sym} 620 560 2 0 {name=l34 lab=VCTL}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 680 0 0 {name=I0N l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 650 2 0 {name=l35 lab=T0B}
C {lab_pin.sym} 580 680 0 0 {name=l36 lab=TRIM0}
C {lab_pin.sym} 620 710 2 0 {name=l37 lab=VSS}
C {lab_pin.sym} 620 680 2 0 {name=l38 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 560 0 0 {name=IHP l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 530 2 0 {name=l39 lab=VCTL}
C {lab_pin.sym} 780 560 0 0 {name=l40 lab=CMP}
C {lab_pin.sym} 820 590 2 0 {name=l41 lab=CMPB}
C {lab_pin.sym} 820 560 2 0 {name=l42 lab=VCTL}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 680 0 0 {name=IHN l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 650 2 0 {name=l43 lab=CMPB}
C {lab_pin.sym} 780 680 0 0 {name=l44 lab=CMP}
C {lab_pin.sym} 820 710 2 0 {name=l45 lab=VSS}
C {lab_pin.sym} 820 680 2 0 {name=l46 lab=VSS}
T {Undervoltage reference} 900 -560 0 0 0.3 0.3 {}
T {REFUV is 0.917 of VREF, so the undervoltage comparator, UVTAP against REFUV, closes at
a pin of 2.5 V; 10 MOhm of rhigh load the reference's 10 kOhm by 0.1%, 3 mV of trip.
SU shorts RU3 while UVOK is high: 0.880 of VREF, a release at 2.4 V, 100 mV of hysteresis,
so the comparator does not chatter on a slow ramp; SU sees 0.37 V while off, under 10 mV on} 1200 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 900 -400 0 0 {name=RU1 w=0.5e-6 l=306.4e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -430 0 0 {name=l40 lab=VREF}
C {lab_pin.sym} 900 -370 0 0 {name=l41 lab=REFUV}
C {sg13g2_pr/rhigh.sym} 900 -260 0 0 {name=RU2 w=0.5e-6 l=2246e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -290 0 0 {name=l42 lab=REFUV}
C {lab_pin.sym} 900 -230 0 0 {name=l43 lab=RUM}
C {sg13g2_pr/rhigh.sym} 900 -120 0 0 {name=RU3 w=0.5e-6 l=1123e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -150 0 0 {name=l44 lab=RUM}
C {lab_pin.sym} 900 -90 0 0 {name=l45 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -120 0 0 {name=SU l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -150 2 0 {name=lSUd lab=RUM}
C {lab_pin.sym} 1080 -120 0 0 {name=lSUg lab=UVOK}
C {lab_pin.sym} 1120 -90 2 0 {name=lSUs lab=VSS}
C {lab_pin.sym} 1120 -120 2 0 {name=lSUb lab=VSS}
