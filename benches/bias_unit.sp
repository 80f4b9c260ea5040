bias: unit current and start-up on a 10 us ramp of the pin

.include benches/stack_gates.spice
.include spice/well_junction.spice

* ramp the pin through 1 ohm from all nodes at 0 V
vsupply supply 0 pwl(0 0 10u {vdd} 40u {vdd})
rsupply supply vpin 1
bref refsource 0 v = min(1.2, 0.6*v(supply))
rref refsource vref 10k

* make the control supply
xclamp vpin vctl 0 nw2 ctl_clamp
xwellclamp nw2 0 well_junction w=12e-6 l=12e-6
xwellctl vctl 0 well_junction w=45e-6 l=45e-6

* run the bias, with the control path and the pass stack's gates on VBN and VBP
xbias vctl 0 vbn vbp bias
xdivider vpin 0 vctl cmp trim0 trim1 tap vref refuv uvok uvtap divider
xuvcomp vctl 0 vbn refuv uvtap uvlow comparator
xcomparator vctl 0 vbn tap vref cmp comparator
xdriver vctl 0 vbn vbp cmp con boost puon dison flag uvlow uvok gate_driver
xstack vctl 0 vbn con boost puon dison stack_gates
xcflag flag 0 cap_cmim w=25.8e-6 l=25.8e-6 m=1

* measure one unit sink through a PMOS diode
xunit unit_drain vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1
vunit unit_load unit_drain 0
xunit_load unit_load unit_load vctl vctl sg13_hv_pmos w=4u l=4u ng=1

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
echo running the 10 us ramp
tran 10n 40u 0 20n uic

* take the settled unit current at the end
let iunit = i(vunit)
let last = length(time) - 1
let unit_ua = iunit[last]*1e6
let vbn_v = v(vbn)[last]
let vctl_v = v(vctl)[last]

* find when VCTL first reaches 1.9 V, or take the end of the ramp
* Vector arithmetic, not meas, so a missing crossing leaves no earlier value.
let reached = v(vctl) ge 1.9
let t19 = vecmin(time + 1*(1 - reached))
if vecmax(v(vctl)) lt 1.9
  let t19 = 10u
end

* count from there to the last time the unit lay outside +-50% of its final value
let outside = abs(iunit - iunit[last]) gt 0.5*abs(iunit[last])
let start_raw = (vecmax(outside*time) - t19)*1e6
let start_us = (start_raw + abs(start_raw))/2
echo "unit_ua = $&unit_ua"
echo "start_us = $&start_us"
echo "vbn_v = $&vbn_v"
echo "vctl_v = $&vctl_v"
.endc
.end
