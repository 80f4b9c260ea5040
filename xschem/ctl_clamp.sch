v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Control supply clamp} -260 -420 0 0 0.5 0.5 {}
T {about 100 kOhm: 10 uA of control path at 3.3 V, and 44 uA into the pin at -5 V} 60 -220 0 0 0.2 0.2 {}
T {two PMOS diodes, each in its own well, and one NMOS diode:
VCTL stays within 1.6 to 2.85 V from 3.0 to 8 V at every corner and crossing.
The top well pins VCTL a diode below VSS under reverse supply.
M2's well is its source NW2, a port, so the level above gives it
its well diode; in the VCTL well its body effect took VCTL to 3.07 V
at 8 V, slow_cold} 60 -80 0 0 0.2 0.2 {}
T {wide and short: the stack takes up to 55 uA at 8 V.
PMOS at 24 um: 20 um left VCTL at 2.879 V at 8 V (ss, -40 C, bcs),
25 um took it to 1.612 V at 3.0 V (ff, 125 C, bcs)} 60 60 0 0 0.2 0.2 {}
T {5 MOhm bleeder: under reverse supply it holds NW2 near VSS
instead of 0.3 V below it, so the well stays off and short of the
0.255 V point where ngspice stops; 0.3 uA past M2 and M3 in operation} 260 20 0 0 0.2 0.2 {}
T {5 pF of decoupling: the control logic's switching current
would otherwise move VCTL through the 100 kOhm feed} 260 -220 0 0 0.2 0.2 {}
C {iopin.sym} -240 -340 0 0 {name=p1 lab=VPIN}
C {iopin.sym} -240 -310 0 0 {name=p2 lab=VCTL}
C {iopin.sym} -240 -280 0 0 {name=p3 lab=VSS}
C {iopin.sym} -240 -250 0 0 {name=p4 lab=NW2}
C {sg13g2_pr/rhigh.sym} 0 -200 0 0 {name=R1 w=1e-6 l=70e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -230 0 0 {name=l1 lab=VPIN}
C {lab_pin.sym} 0 -170 0 0 {name=l2 lab=VCTL}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -60 0 0 {name=M1 l=0.5u w=24u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -90 2 0 {name=l3 lab=VCTL}
C {lab_pin.sym} -20 -60 0 0 {name=l4 lab=NW2}
C {lab_pin.sym} 20 -30 2 0 {name=l5 lab=NW2}
C {lab_pin.sym} 20 -60 2 0 {name=l6 lab=VCTL}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 60 0 0 {name=M2 l=0.5u w=24u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 2 0 {name=l7 lab=NW2}
C {lab_pin.sym} -20 60 0 0 {name=l8 lab=n2}
C {lab_pin.sym} 20 90 2 0 {name=l9 lab=n2}
C {lab_pin.sym} 20 60 2 0 {name=l10 lab=NW2}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 180 0 0 {name=M3 l=0.5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 150 2 0 {name=l11 lab=n2}
C {lab_pin.sym} -20 180 0 0 {name=l12 lab=n2}
C {lab_pin.sym} 20 210 2 0 {name=l13 lab=VSS}
C {lab_pin.sym} 20 180 2 0 {name=l14 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 -200 0 0 {name=C1 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -230 0 0 {name=l15 lab=VCTL}
C {lab_pin.sym} 200 -170 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/rhigh.sym} 200 100 0 0 {name=R2 w=0.5e-6 l=1700e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 70 0 0 {name=l17 lab=NW2}
C {lab_pin.sym} 200 130 0 0 {name=l18 lab=VSS}
