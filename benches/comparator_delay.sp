comparator: offset against VREF, hysteresis at its input, and delay

.include benches/stack_gates.spice
.include spice/well_junction.spice

* drive the pin through 1 ohm: up to the supply, slowly up and down through the
* trip at 10 mV/us, then a 0.4 V step in 20 ns from below the falling trip
vsupply supply 0 pwl(0 0 10u {vdd} 15u {vdd} 20u 3.70 45u 3.95 47u 3.95 77u 3.65 80u 3.65 80.02u 4.05 84u 4.05)
rsupply supply vpin 1
bref refsource 0 v = min(1.2, 0.6*v(supply))
rref refsource vref 10k

* make the control supply and the bias
xclamp vpin vctl 0 nw2 ctl_clamp
xwellclamp nw2 0 well_junction w=12e-6 l=12e-6
xwellctl vctl 0 well_junction w=45e-6 l=45e-6
xbias vctl 0 vbn vbp bias

* the comparator, fed by the divider and loaded by the divider and the gate driver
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
echo running the slow ramps and the step
tran 10n 84u 0 10n uic

* read the input where the output crosses half of VCTL on the slow ramps
let above = v(cmp) - v(vctl)/2
let diff = v(tap) - v(vref)
let ratio = v(tap)/v(vpin)
meas tran t_rise when above=0 rise=1 from=20u to=47u
meas tran t_fall when above=0 fall=1 from=47u to=80u
meas tran diff_rise find diff at=$&t_rise
meas tran diff_fall find diff at=$&t_fall
let offset_rise_mv = diff_rise*1000
let offset_fall_mv = diff_fall*1000

* take the tap's step 1 us either side of the rising edge, at the pin of the edge
let t_before = t_rise - 1u
let t_after = t_rise + 1u
meas tran r_before find ratio at=$&t_before
meas tran r_after find ratio at=$&t_after
meas tran pin_rise find v(vpin) at=$&t_rise
let hyst_in_mv = (r_after - r_before)*pin_rise*1000

* time the step from the tap crossing VREF to the output crossing half of VCTL
meas tran t_in when diff=0 rise=1 from=80u
meas tran t_out when above=0 rise=1 from=80u
let delay_ns = (t_out - t_in)*1e9
echo "offset_rise_mv = $&offset_rise_mv"
echo "offset_fall_mv = $&offset_fall_mv"
echo "hyst_in_mv = $&hyst_in_mv"
echo "delay_ns = $&delay_ns"
.endc
.end
