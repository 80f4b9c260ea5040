Release from an overvoltage: pin from 5 V down to 3.7 V, then to the supply, with the rail at 0 V

.include spice/well_junction.spice
.include spice/milldam_guard.spice

* bring the pin to 5 V (the switch stays open), then lower it through the release
vsupply supply 0 pwl(0 0 10u 5 40u 5 50u 3.7 90u 3.7 100u {vdd} 120u {vdd})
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
echo running the release
* Steps of at most 30 ns, the longest tried at which every corner and sample
* ran with the figures of 20 ns steps (doc/failures.md)
tran 30n 120u 0 30n uic
write vmax.raw

* count from the pin falling through 3.9 V to the last time the rail was 200 mV short
meas tran t_39 when v(vpin)=3.9 fall=1
let after = time ge t_39
let rail_bad = (v(vpin) - v(vrail)) gt 0.2
let rail_last = vecmax(rail_bad*after*time)
let rail_raw = (rail_last - t_39)*1e6
let rail_ok_us = (rail_raw + abs(rail_raw))/2
echo "rail_ok_us = $&rail_ok_us"
.endc
.end
