Supply dip: 5 us at 0 V and back to the supply, from the on state

.include spice/well_junction.spice
.include spice/milldam_guard.spice

* power up to the supply, drop to 0 V in 1 us, hold 5 us, return in 1 us
vsupply supply 0 pwl(0 0 10u {vdd} 40u {vdd} 41u 0 46u 0 47u {vdd} 90u {vdd})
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
* keep the device terminals, not the models' internal nodes, in the raw
save nointernals
echo running power-up and the dip
tran 10n 90u 0 10n uic
write vmax.raw

* judge completion from this run's own time axis
let tend = time[length(time)-1]
let completed = tend ge 89.9u
echo "completed = $&completed"

* count from the source regaining 3.0 V after the dip to the last time each condition failed
meas tran t_3v when v(supply)=2.999 rise=2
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
.endc
.end
