Bias start-up from all nodes at 0 V

.include spice/well_junction.spice

* Drive the pin through 1 ohm
.param tramp=10u
vsupply supply 0 pwl(0 0 {tramp} {vdd})
rsupply supply vpin 1

* Make the control supply and the bias
xclamp vpin vctl 0 nw2 ctl_clamp
xwellclamp nw2 0 well_junction w=12e-6 l=12e-6
vbias_supply vctl bias_supply 0
xbias bias_supply 0 vbn vbp bias

* Measure one unit sink through a PMOS diode
xunit unit_drain vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1
vunit unit_load unit_drain 0
xunit_load unit_load unit_load vctl vctl sg13_hv_pmos w=4u l=4u ng=1

* Sink the rest of the control path
* The measured unit and these four draw the control path's 5 uA or so from VCTL.
xsink1 vctl vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1
xsink2 vctl vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1
xsink3 vctl vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1
xsink4 vctl vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1

* Load the bias lines with gates alone
* With the sinks above, VBN carries 54 unit NMOS gates: the five units of
* control path and the pass stack's sinks, three of 3 units and four of 10
* (two fingers each, within the model's 10u). VBP carries 6 unit PMOS gates.
xgate_n3a 0 vbn 0 0 sg13_hv_nmos w=6u l=4u ng=1
xgate_n3b 0 vbn 0 0 sg13_hv_nmos w=6u l=4u ng=1
xgate_n3c 0 vbn 0 0 sg13_hv_nmos w=6u l=4u ng=1
xgate_n10a 0 vbn 0 0 sg13_hv_nmos w=20u l=4u ng=2
xgate_n10b 0 vbn 0 0 sg13_hv_nmos w=20u l=4u ng=2
xgate_n10c 0 vbn 0 0 sg13_hv_nmos w=20u l=4u ng=2
xgate_n10d 0 vbn 0 0 sg13_hv_nmos w=20u l=4u ng=2
xgate_p1 vctl vbp vctl vctl sg13_hv_pmos w=4u l=4u ng=1
xgate_p2 vctl vbp vctl vctl sg13_hv_pmos w=4u l=4u ng=1
xgate_p3 vctl vbp vctl vctl sg13_hv_pmos w=4u l=4u ng=1
xgate_p4 vctl vbp vctl vctl sg13_hv_pmos w=4u l=4u ng=1
xgate_p5 vctl vbp vctl vctl sg13_hv_pmos w=4u l=4u ng=1
xgate_p6 vctl vbp vctl vctl sg13_hv_pmos w=4u l=4u ng=1

* Add the wiring
xwire_bn vbn 0 cparasitic c=120f
xwire_bp vbp 0 cparasitic c=20f

.control
set num_threads=1

* Start from failed results; only a run that passes sets its flag.
* The figures come from vector arithmetic on this run's plot, not from meas,
* so a missing crossing cannot leave an earlier run's value behind.
set fast_ok = 0
set slow_ok = 0
set start_fast_us = 99
set start_slow_us = 99

* Run the fast ramp: 0 to vdd in 10 us
echo running the 10 us ramp
tran 10n 40u 0 20n uic
let tstop = 40u
let tramp = 10u
let tend = time[length(time)-1]
let iunit = i(vunit)
let ifinal = iunit[length(iunit)-1]
let ibias = i(vbias_supply)
let ibias_final = ibias[length(ibias)-1]
let vctl_final = v(vctl)[length(time)-1]

* Find when VCTL first reaches 1.9 V, or take the end of the ramp
let reached = v(vctl) ge 1.9
let t19 = vecmin(time + (1 - reached))
if vecmax(v(vctl)) lt 1.9
  let t19 = tramp
end

* Find the last time the unit current lay outside +-50% of its final value
let outside = abs(iunit - ifinal) gt 0.5*abs(ifinal)
let trunning = vecmax(outside*time)
let start_raw = (trunning - t19)*1e6
let start = (start_raw + abs(start_raw))/2

* Accept a complete run that settles to a unit current within 2 us
let ok = (tend ge 0.999*tstop)*(ifinal ge 0.5u)*(ifinal le 1.5u)*(start le 2)
echo fast ramp: VCTL at 1.9 V or ramp end at $&t19 s and within band $&start_raw us later
echo fast ramp: unit $&ifinal A and bias supply $&ibias_final A at VCTL $&vctl_final V
set start_fast_us = "$&start"
if ok eq 1
  set fast_ok = 1
end
destroy all

* Run the slow ramp: 0 to vdd in 1 ms
echo running the 1 ms ramp
alterparam tramp=1m
reset
tran 100n 1.1m 0 100n uic
let tstop = 1.1m
let tramp = 1m
let tend = time[length(time)-1]
let iunit = i(vunit)
let ifinal = iunit[length(iunit)-1]
let ibias = i(vbias_supply)
let ibias_final = ibias[length(ibias)-1]
let vctl_final = v(vctl)[length(time)-1]

* Find when VCTL first reaches 1.9 V, or take the end of the ramp
let reached = v(vctl) ge 1.9
let t19 = vecmin(time + (1 - reached))
if vecmax(v(vctl)) lt 1.9
  let t19 = tramp
end

* Find the last time the unit current lay outside +-50% of its final value
let outside = abs(iunit - ifinal) gt 0.5*abs(ifinal)
let trunning = vecmax(outside*time)
let start_raw = (trunning - t19)*1e6
let start = (start_raw + abs(start_raw))/2

* Accept a complete run that settles to a unit current within 2 us
let ok = (tend ge 0.999*tstop)*(ifinal ge 0.5u)*(ifinal le 1.5u)*(start le 2)
echo slow ramp: VCTL at 1.9 V or ramp end at $&t19 s and within band $&start_raw us later
echo slow ramp: unit $&ifinal A and bias supply $&ibias_final A at VCTL $&vctl_final V
set start_slow_us = "$&start"
if ok eq 1
  set slow_ok = 1
end
destroy all

* Report both ramps; a start time before VCTL reached 1.9 V counts as 0
set started = 0
if $fast_ok eq 1
  if $slow_ok eq 1
    set started = 1
  end
end
echo started = $started
echo start_fast_us = $start_fast_us
echo start_slow_us = $start_slow_us
.endc
.end
