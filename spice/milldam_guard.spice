* milldam-guard top level

.subckt milldam_guard VPIN VRAIL VSS VREF TRIM0 TRIM1 FLAG

* control supply and bias
xclamp VPIN VCTL VSS NW2 ctl_clamp
xbias VCTL VSS VBN VBP bias

* trip sensing
xdivider VPIN VSS VCTL CMP TRIM0 TRIM1 TAP VREF REFUV UVOK UVTAP divider
xcomparator VCTL VSS VBN TAP VREF CMP comparator

* undervoltage sensing
xuvcomp VCTL VSS VBN REFUV UVTAP UVLOW comparator

* gate drive and pass stack
xdriver VCTL VSS VBN VBP CMP CON BOOST PUON DISON FLAG UVLOW UVOK gate_driver
xstack VPIN VRAIL VSS VCTL VBN CON BOOST PUON DISON W1 W2 W3 pass_stack

* n-well to substrate junctions
* The kit's sg13_hv_pmos carries no well diode and Magic extracts none, so each
* well net of the stack gets one junction of the drawn wells' total area and
* perimeter (build/layout/pass_stack_wells.md, written by make layout). Every
* junction is a well_junction: spice/well_junction.spice, the kit's ddnwpsub,
* or in the benches that take the pin below VSS its ngspice 45 stand-in,
* spice/well_junction_ngspice45.spice. Include one of the two with this file.
* | Well | Wells | Area (um2) | Perimeter (um) |
* |------|-------|------------|----------------|
* | W1   | 19    | 6409.3     | 1453.1         |
* | W2   | 13    | 5537.7     | 1177.9         |
* | W3   | 13    | 5462.9     | 1148.6         |
xwell1 W1 VSS well_junction w=717.63e-6 l=8.93e-6
xwell2 W2 VSS well_junction w=579.38e-6 l=9.56e-6
xwell3 W3 VSS well_junction w=564.62e-6 l=9.68e-6
* The control blocks' PMOS wells sit on VCTL, but for the clamp's second diode,
* whose well is its own source NW2.
xwellctl VCTL VSS well_junction w=45e-6 l=45e-6
xwellclamp NW2 VSS well_junction w=12e-6 l=12e-6

* estimated wire loads between blocks
* VPIN, VRAIL, CON, BOOST, PUON and DISON end in the drawn pass stack, whose
* extracted netlist carries their wiring; the other nets keep their estimates.
xwire_vctl VCTL VSS cparasitic c=60f
xwire_vbn VBN VSS cparasitic c=120f
xwire_vbp VBP VSS cparasitic c=20f
xwire_tap TAP VSS cparasitic c=20f
xwire_refuv REFUV VSS cparasitic c=20f
xwire_uvtap UVTAP VSS cparasitic c=20f
xwire_uvlow UVLOW VSS cparasitic c=20f
xwire_uvok UVOK VSS cparasitic c=30f
xwire_vref VREF VSS cparasitic c=20f
xwire_cmp CMP VSS cparasitic c=30f
xwire_flag FLAG VSS cparasitic c=20f
xwire_trim0 TRIM0 VSS cparasitic c=20f
xwire_trim1 TRIM1 VSS cparasitic c=20f

.ends milldam_guard
