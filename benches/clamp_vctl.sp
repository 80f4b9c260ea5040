ctl_clamp: VCTL at the corner supply, at 3.0 V and at 8 V on the pin

.include benches/stack_gates.spice
.include spice/well_junction.spice

* drive the pin through 1 ohm: the supply, then 3.0 V, then 8 V
vsupply supply 0 pwl(0 0 10u {vdd} 30u {vdd} 32u 3.0 50u 3.0 60u 8 80u 8)
rsupply supply vpin 1
bref refsource 0 v = min(1.2, 0.6*v(supply))
rref refsource vref 10k

* make the control supply
xclamp vpin vctl 0 nw2 ctl_clamp
xwellclamp nw2 0 well_junction w=12e-6 l=12e-6
xwellctl vctl 0 well_junction w=45e-6 l=45e-6

* load VCTL with the control path and the pass stack's gates
xbias vctl 0 vbn vbp bias
xdivider vpin 0 vctl cmp trim0 trim1 tap vref refuv uvok uvtap divider
xuvcomp vctl 0 vbn refuv uvtap uvlow comparator
xcomparator vctl 0 vbn tap vref cmp comparator
xdriver vctl 0 vbn vbp cmp con boost puon dison flag uvlow uvok gate_driver
xstack vctl 0 vbn con boost puon dison stack_gates
xcflag flag 0 cap_cmim w=25.8e-6 l=25.8e-6 m=1

* add the top level's wire loads
xwire_vctl vctl 0 cparasitic c=60f
xwire_vbn vbn 0 cparasitic c=120f
xwire_vbp vbp 0 cparasitic c=20f
xwire_tap tap 0 cparasitic c=20f
xwire_cmp cmp 0 cparasitic c=30f
xwire_con con 0 cparasitic c=60f
xwire_boost boost 0 cparasitic c=60f
xwire_puon puon 0 cparasitic c=40f
xwire_dison dison 0 cparasitic c=40f
xwire_trim0 trim0 0 cparasitic c=20f
xwire_trim1 trim1 0 cparasitic c=20f
xwire_refuv refuv 0 cparasitic c=20f
xwire_uvtap uvtap 0 cparasitic c=20f
xwire_uvlow uvlow 0 cparasitic c=20f
xwire_uvok uvok 0 cparasitic c=30f

.control
set num_threads=1
echo running the pin through the supply, 3.0 V and 8 V
tran 20n 80u 0 10n uic

* average VCTL over the last 2 us of each level
meas tran vctl_vdd_v avg v(vctl) from=28u to=30u
meas tran vctl_3v0_v avg v(vctl) from=48u to=50u
meas tran vctl_8v0_v avg v(vctl) from=78u to=80u

* confirm the control path blocked at 8 V: FLAG high, CON low
meas tran flag_8v0_v find v(flag) at=80u
meas tran con_8v0_v find v(con) at=80u
.endc
.end
