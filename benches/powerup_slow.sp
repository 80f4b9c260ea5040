Power-up from 0 to the supply in 1 ms into 10 mA and 100 pF

.include spice/well_junction.spice
.include spice/milldam_guard.spice

* ramp the pin through 1 ohm from all nodes at 0 V
vsupply supply 0 pwl(0 0 1m {vdd} 1.05m {vdd})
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
echo running the 1 ms ramp
* Steps of at most 40 ns: longer steps landed across the end of the boost
* one-shot or the ready edge at slow_cold, and Newton diverged there
* (doc/failures.md).
tran 200n 1.05m 0 40n uic

* count from the source reaching 3.0 V to the last time each condition failed: the pin
* lags the source by 10 mV at 10 mA and never reaches 3.0 V at a 3.0 V corner, where
* the source itself only touches 3.0 V, so the crossing is taken 1 mV below it
meas tran t_3v when v(supply)=2.999 rise=1
let after = time ge t_3v
let rail_bad = (v(vpin) - v(vrail)) gt 0.2
let flag_bad = v(flag) gt 0.4
let rail_last = vecmax(rail_bad*after*time)
let flag_last = vecmax(flag_bad*after*time)
let rail_raw = (rail_last - t_3v)*1e6
let flag_raw = (flag_last - t_3v)*1e6
let rail_ok_us = (rail_raw + abs(rail_raw))/2
let flag_clear_us = (flag_raw + abs(flag_raw))/2
echo "rail_ok_us = $&rail_ok_us"
echo "flag_clear_us = $&flag_clear_us"

* count CON's transitions before the source reaches 3.0 V; a level counts as high
* above half of VCTL and above 0.3 V, so CON and VCTL both near 0 count as low
let con_high = (v(xdut.con) gt 0.5*v(xdut.vctl)) * (v(xdut.con) gt 0.3)
let points = length(con_high)
let con_now = con_high[1,points-1]
let con_before = con_high[0,points-2]
let time_now = time[1,points-1]
let flips = abs(con_now - con_before) * (time_now lt t_3v)
let con_toggles = mean(flips) * (points - 1)
echo "con_toggles = $&con_toggles"

.endc
.end
