Bias start-up of the whole circuit from all nodes at 0 V

* The beta multiplier is judged inside the top level, on the loads the
* netlists hold: every block that takes VBN or VBP and draws from VCTL is the
* real one, and the stack is the drawn one. The unit current is the drain
* current of the bias block's diode XM1, read from the device, so no probe
* source sits in the circuit.

.include spice/well_junction.spice
.include spice/milldam_guard.spice

* ramp the pin through 1 ohm from all nodes at 0 V
.param tramp=10u
vsupply supply 0 pwl(0 0 {tramp} {vdd})
rsupply supply vpin 1
bref refsource 0 v = min(1.2, 0.6*v(supply))
rref refsource vref 10k

* load the rail with 10 mA at 3.3 V and 100 pF, and FLAG with 1 pF
rload vrail 0 330
xcload vrail 0 cap_cmim w=258.2e-6 l=258.2e-6 m=1
xcflag flag 0 cap_cmim w=25.8e-6 l=25.8e-6 m=1

xdut vpin vrail 0 vref trim0 trim1 flag milldam_guard

.control
set num_threads=1
* keep the supplies, the bias lines and XM1's drain current
save v(supply) v(vpin) v(vrail) v(flag) v(xdut.vctl) v(xdut.vbn) v(xdut.vbp) @n.xdut.xbias.xm1.nsg13_hv_nmos[ids]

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
let iunit = "@n.xdut.xbias.xm1.nsg13_hv_nmos[ids]"
let ifinal = iunit[length(iunit)-1]
let vctl_final = v(xdut.vctl)[length(time)-1]

* Find when VCTL first reaches 1.9 V, or take the end of the ramp
let reached = v(xdut.vctl) ge 1.9
let t19 = vecmin(time + (1 - reached))
if vecmax(v(xdut.vctl)) lt 1.9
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
echo fast ramp: unit $&ifinal A at VCTL $&vctl_final V
set start_fast_us = "$&start"
if ok eq 1
  set fast_ok = 1
end
destroy all

* Run the slow ramp: 0 to vdd in 1 ms
* Steps of at most 40 ns, as in powerup_slow: longer steps land across the
* end of the boost one-shot or the ready edge at slow_cold (doc/failures.md).
echo running the 1 ms ramp
alterparam tramp=1m
reset
* keep the same vectors again: reset drops the list
save v(supply) v(vpin) v(vrail) v(flag) v(xdut.vctl) v(xdut.vbn) v(xdut.vbp) @n.xdut.xbias.xm1.nsg13_hv_nmos[ids]
tran 200n 1.05m 0 40n uic
let tstop = 1.05m
let tramp = 1m
let tend = time[length(time)-1]
let iunit = "@n.xdut.xbias.xm1.nsg13_hv_nmos[ids]"
let ifinal = iunit[length(iunit)-1]
let vctl_final = v(xdut.vctl)[length(time)-1]

* Find when VCTL first reaches 1.9 V, or take the end of the ramp
let reached = v(xdut.vctl) ge 1.9
let t19 = vecmin(time + (1 - reached))
if vecmax(v(xdut.vctl)) lt 1.9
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
echo slow ramp: unit $&ifinal A at VCTL $&vctl_final V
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
