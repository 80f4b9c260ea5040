* n-well to substrate junction, stand-in for ngspice 45

* ngspice 45 integrates a diode's sidewall charge above fcs*php with the bottom
* junction's continuation constant, so the kit's ddnwpsub steps its charge where
* a well passes half its sidewall potential and the transient stops there. This
* subcircuit carries the same junction, element for element, with each sidewall
* capacitance moved onto bottom parameters (cj, vj, m from cjsw, php, mjsw, fc
* at ngspice's fcs default of 0.5, pj 0), where the charge is continuous. Only
* the benches that take the pin below VSS include it; benches/well_junction.sp
* shows it equal to the kit's element at -40, 27 and 125 C.
* The area element's sidewall capacitance rides on the edge element, whose area
* is the well's perimeter. The stand-in so keeps the kit's four junctions, and
* with them ngspice's gmin across each, which at -5 V carries more current than
* the junction itself; a fifth element would add 5 pA.
.subckt well_junction well sub w=10e-6 l=10e-6
.param scaling=1e-6
.param abus={w*l/(scaling*scaling)}
.param pbs={2*(w + l)/scaling}
.param xds=0

* conduction, as in the kit; the edge also carries the area sidewall's charge
douter sub well dsub_mod area={abus} pj=0
douteredge0 sub well dsubedge0_sub area={pbs} pj={pbs}

* corner capacitance on bottom parameters
* The kit's corner element sets no saturation current and relies on its area
* of 1e-10; spread over an area of 14.4 it takes its own 1e-25 A, or ngspice's
* default of 1e-14 A per unit would add a diode the kit does not have.
doutcapcorner sub well doutcapcorner_sub area=14.4 pj=0

* area capacitance, bottom only
doutcaparea sub well doutcaparea_bottom area={abus} pj=0

.model dsub_mod d tnom=27 level=1 tlevc=0 tlev=2
+ is=4.052e-18 n=1.01 ik=1.023e-9 xti=2.112 bv=94.7 nbv=6
+ tcv=-422.386e-6 isr=86e-18 rs=5e5

.model dsubedge0_sub d tnom=27 level=1 tlevc=0 tlev=2
+ is=4.052e-18 n=1.01 jsw=17.26e-18 ik=1.023e-9 xti=2.112 bv=13.54
+ tcv=-747.415e-6 isr=10e-18 nbv=0.5 rs=10e3
+ cj='(471.3008-320.939*xds+91.4155*xds*xds-5.388092*xds*xds*xds)*1e-18'
+ m='0.2842892-0.1665323*xds+0.06902971*xds*xds-0.004775717*xds*xds*xds'
+ vj='0.6372219-0.6615502*sqrt(xds)+0.2246224*xds-0.0005250178*xds*xds*xds'
+ fc=0.5

.model doutcapcorner_sub d tnom=27 level=1 tlevc=0 tlev=2
+ is=1e-25
+ cj='(389.8354-784.332*xds+736.9852*(xds**1.33)-91.4155*xds*xds+5.388092*xds*xds*xds)*1e-18'
+ m='0.3029153+16.37804*xds-16.45657*(xds**0.9972906)'
+ vj='0.05502945+((0.51-0.05502945)/(1+((xds/1.059131)**7.087824)))'
+ fc=0.5
+ bv='(213.2898+(145-213.2898)/((1+(xds/0.9145351)**38.88081)**0.02169905))'
+ nbv=200

.model doutcaparea_bottom d tnom=27 level=1 tlevc=0 tlev=2
+ is=1e-25 cj=70.13e-18 mj=0.3874 vj=0.3357
+ bv='(262.7082+((154.5533-262.7082)/(1+(xds/3.044691)**1.691568)))'
+ nbv=200

.ends well_junction
