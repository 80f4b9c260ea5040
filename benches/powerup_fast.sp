Power-up from 0 to the supply in 10 us into 10 mA and 100 pF

.include spice/well_junction.spice
.include spice/milldam_guard.spice

* ramp the pin through 1 ohm from all nodes at 0 V
vsupply supply 0 pwl(0 0 10u {vdd} 60u {vdd})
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
echo running the 10 us ramp
tran 20n 60u 0 20n uic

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

* report when CON rises and when each gate reaches 200 mV of its settled level
meas tran t_con when v(xdut.con)=1.0 rise=1
let con_us = (t_con - t_3v)*1e6
echo "con_after_3v_us = $&con_us"
.endc
.end
