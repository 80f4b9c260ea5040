Hot plug: pin from 0 V to 8 V in 10 us, from all nodes at 0 V

.include spice/well_junction.spice
.include spice/milldam_guard.spice

* ramp the pin through 1 ohm from all nodes at 0 V
vsupply supply 0 pwl(0 0 10u 8 40u 8)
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
echo running the 0 to 8 V ramp
* Steps of at most 20 ns, the longest tried at which every corner and sample
* ran with the figures of 10 ns steps (doc/failures.md)
tran 20n 40u 0 20n uic
write vmax.raw
meas tran rail_peak_v max v(vrail)
echo "rail_peak_v = $&rail_peak_v"

* find the source reaching 3.0 V on the way up
meas tran t_3v when v(supply)=3.0 rise=1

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
