divider: tap ratio at each strap code and the hysteresis step

.include benches/stack_gates.spice
.include spice/well_junction.spice

* drive the pin through 1 ohm to the supply and hold it
vsupply supply 0 pwl(0 0 10u {vdd} 30u {vdd})
rsupply supply vpin 1

* lead the pin with the reference, then pull it to 0.6 V so the comparator output rises
bref refbase 0 v = min(1.2, 0.6*v(supply))
vrefstep refsource refbase pwl(0 0 20u 0 21u -0.6)
rref refsource vref 10k

* make the control supply and the bias
xclamp vpin vctl 0 nw2 ctl_clamp
xwellclamp nw2 0 well_junction w=12e-6 l=12e-6
xwellctl vctl 0 well_junction w=45e-6 l=45e-6
xbias vctl 0 vbn vbp bias

* the divider, with the comparator on its tap and driving its hysteresis switch
xdivider vpin 0 vctl cmp trim0 trim1 tap vref refuv uvok uvtap divider
xuvcomp vctl 0 vbn refuv uvtap uvlow comparator
xcomparator vctl 0 vbn tap vref cmp comparator
xdriver vctl 0 vbn vbp cmp con boost puon dison flag uvlow uvok gate_driver
xstack vctl 0 vbn con boost puon dison stack_gates
xcflag flag 0 cap_cmim w=25.8e-6 l=25.8e-6 m=1

* tie each strap to VSS through a bench switch: 1 Ohm closed, 1 TOhm open
rstrap0 trim0 0 1e12
rstrap1 trim1 0 1e12

* add the top level's wire loads
xwire_vctl vctl 0 cparasitic c=60f
xwire_vbn vbn 0 cparasitic c=120f
xwire_vbp vbp 0 cparasitic c=20f
xwire_tap tap 0 cparasitic c=20f
xwire_vref vref 0 cparasitic c=20f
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

* Each code's ratio is kept as text, since destroy all drops the earlier runs'
* vectors; a meas that fails in a later run then finds nothing and stops the deck.

* run mid code: comparator output low until 20 us, high after 21 us
echo running mid code
tran 20n 30u 0 10n uic
let ratio = v(tap)/v(vpin)
meas tran vref_v avg v(vref) from=18u to=20u
meas tran r_mid avg ratio from=18u to=20u
meas tran r_hyst avg ratio from=28u to=30u
meas tran cmp_low find v(cmp) at=20u
meas tran cmp_high find v(cmp) at=30u
let cmp_ok = (cmp_low lt 0.3)*(cmp_high gt 1.5)
set vref_v = "$&vref_v"
set r_mid = "$&r_mid"
set r_hyst = "$&r_hyst"
set cmp_ok = "$&cmp_ok"
destroy all

echo running TRIM0 tied low
alter rstrap0 1
tran 20n 20u 0 10n uic
let ratio = v(tap)/v(vpin)
meas tran r_trim0 avg ratio from=18u to=20u
set r_trim0 = "$&r_trim0"
destroy all

echo running TRIM1 tied low
alter rstrap0 1e12
alter rstrap1 1
tran 20n 20u 0 10n uic
let ratio = v(tap)/v(vpin)
meas tran r_trim1 avg ratio from=18u to=20u
set r_trim1 = "$&r_trim1"
destroy all

echo running both straps tied low
alter rstrap0 1
tran 20n 20u 0 10n uic
let ratio = v(tap)/v(vpin)
meas tran r_both avg ratio from=18u to=20u

* refer each ratio to the pin: the trip an ideal comparator would see at VREF
let trip_mid_v = $vref_v/$r_mid
let hyst_mv = (trip_mid_v - $vref_v/$r_hyst)*1000
let shift_trim0_mv = ($vref_v/$r_trim0 - trip_mid_v)*1000
let shift_trim1_mv = ($vref_v/$r_trim1 - trip_mid_v)*1000
let shift_both_mv = ($vref_v/r_both - trip_mid_v)*1000
echo "ratio_mid = $r_mid"
echo "ratio_hyst = $r_hyst"
echo "ratio_trim0 = $r_trim0"
echo "ratio_trim1 = $r_trim1"
echo "ratio_both = $&r_both"
echo "trip_mid_v = $&trip_mid_v"
echo "hyst_mv = $&hyst_mv"
echo "shift_trim0_mv = $&shift_trim0_mv"
echo "shift_trim1_mv = $&shift_trim1_mv"
echo "shift_both_mv = $&shift_both_mv"
echo "cmp_ok = $cmp_ok"
.endc
.end
