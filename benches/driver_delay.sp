gate_driver: CON and FLAG delays from a comparator edge, and the boost

.include benches/stack_gates.spice
.include spice/well_junction.spice

* ramp the pin through 1 ohm to the supply and hold it
vsupply supply 0 pwl(0 0 10u {vdd} 55u {vdd})
rsupply supply vpin 1
bref refsource 0 v = min(1.2, 0.6*v(supply))
rref refsource vref 10k

* drive the comparator's input through the divider's tap resistance:
* 100 mV below VREF, 100 mV above it at 30 us, below again at 40 us
vin insource 0 pwl(0 0 10u 1.1 30u 1.1 30.02u 1.3 40u 1.3 40.02u 1.1 55u 1.1)
rin insource inp 112k

* make the control supply and the bias
xclamp vpin vctl 0 nw2 ctl_clamp
xwellclamp nw2 0 well_junction w=12e-6 l=12e-6
xwellctl vctl 0 well_junction w=45e-6 l=45e-6
xbias vctl 0 vbn vbp bias

* the gate driver, fed by the comparator, loaded by the pass stack's gates and 1 pF on FLAG
xcomparator vctl 0 vbn inp vref cmp comparator
xdivider vpin 0 vctl cmp trim0 trim1 tap vref refuv uvok uvtap divider
xuvcomp vctl 0 vbn refuv uvtap uvlow comparator
xdriver vctl 0 vbn vbp cmp con boost puon dison flag uvlow uvok gate_driver
xstack vctl 0 vbn con boost puon dison stack_gates
xcflag flag 0 cap_cmim w=25.8e-6 l=25.8e-6 m=1

* add the top level's wire loads
xwire_vctl vctl 0 cparasitic c=60f
xwire_vbn vbn 0 cparasitic c=120f
xwire_vbp vbp 0 cparasitic c=20f
xwire_inp inp 0 cparasitic c=20f
xwire_vref vref 0 cparasitic c=20f
xwire_cmp cmp 0 cparasitic c=30f
xwire_con con 0 cparasitic c=60f
xwire_boost boost 0 cparasitic c=60f
xwire_puon puon 0 cparasitic c=40f
xwire_dison dison 0 cparasitic c=40f
xwire_flag flag 0 cparasitic c=20f
xwire_trim0 trim0 0 cparasitic c=20f
xwire_trim1 trim1 0 cparasitic c=20f
xwire_refuv refuv 0 cparasitic c=20f
xwire_uvtap uvtap 0 cparasitic c=20f
xwire_uvlow uvlow 0 cparasitic c=20f
xwire_uvok uvok 0 cparasitic c=30f

.control
set num_threads=1
echo running the trip and the release
tran 10n 55u 0 10n uic

* find each edge where it crosses half of VCTL
let half = v(vctl)/2
let cmp_up = v(cmp) - half
let con_up = v(con) - half
let flag_up = v(flag) - half
let boost_up = v(boost) - half
meas tran t_trip when cmp_up=0 rise=1 from=25u
meas tran t_release when cmp_up=0 fall=1 from=35u
meas tran t_con_off when con_up=0 fall=1 from=25u
meas tran t_con_on when con_up=0 rise=1 from=35u
meas tran t_flag_on when flag_up=0 rise=1 from=25u
meas tran t_flag_off when flag_up=0 fall=1 from=35u
meas tran t_boost_on when boost_up=0 rise=1 from=35u
meas tran t_boost_off when boost_up=0 fall=1 from=35u

* report each delay from the comparator edge, and the boost's length
let con_off_ns = (t_con_off - t_trip)*1e9
let con_on_ns = (t_con_on - t_release)*1e9
let flag_on_ns = (t_flag_on - t_trip)*1e9
let flag_off_ns = (t_flag_off - t_release)*1e9
let boost_us = (t_boost_off - t_boost_on)*1e6
echo "con_off_ns = $&con_off_ns"
echo "flag_on_ns = $&flag_on_ns"
echo "con_on_ns = $&con_on_ns"
echo "flag_off_ns = $&flag_off_ns"
echo "boost_us = $&boost_us"
.endc
.end
