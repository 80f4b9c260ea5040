Rising and falling trip of the pin at mid code

.include spice/well_junction.spice
.include spice/milldam_guard.spice

* power up to the supply, move to 3.7 V, ramp to 3.95 V and down to 3.6 V at 10 mV/us;
* a trip beyond the rows' limits (3.72 to 3.92 V, 50 to 100 mV of hysteresis) either
* falls inside the ramps or leaves no crossing, which fails the run
vsupply supply 0 pwl(0 0 10u {vdd} 20u {vdd} 25u 3.7 50u 3.95 53u 3.95 88u 3.6)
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
echo running the trip ramps
* Steps of at most 30 ns: with 40 and 50 ns a step landed on the undervoltage
* comparator's edge at power-up in mismatch samples at slow_cold, and Newton
* diverged there (doc/failures.md)
tran 50n 88u 0 30n uic
write vmax.raw

* read the pin where the comparator output crosses half of VCTL, up and down
let half = v(xdut.vctl)/2
let above = v(xdut.cmp) - half
meas tran t_rise when above=0 rise=1 from=25u
meas tran t_fall when above=0 fall=1 from=50u
meas tran rise_v find v(vpin) at=$&t_rise
meas tran fall_v find v(vpin) at=$&t_fall
let hyst_mv = (rise_v - fall_v)*1000
echo "rise_v = $&rise_v"
echo "hyst_mv = $&hyst_mv"
.endc
.end
