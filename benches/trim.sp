Rising trip shift for each strap code

.include spice/well_junction.spice
.include spice/milldam_guard.spice

* power up to the supply, move to 3.6 V, then ramp to 4.0 V at 10 mV/us
vsupply supply 0 pwl(0 0 10u {vdd} 30u {vdd} 40u 3.6 80u 4.0)
rsupply supply vpin 1
bref refsource 0 v = min(1.2, 0.6*v(supply))
rref refsource vref 10k

* tie each strap to VSS through a bench switch: 1 Ohm closed, 1 TOhm open
rstrap0 trim0 0 1e12
rstrap1 trim1 0 1e12

* load the rail with 10 mA at 3.3 V and 100 pF, and FLAG with 1 pF
rload vrail 0 330
xcload vrail 0 cap_cmim w=258.2e-6 l=258.2e-6 m=1
xcflag flag 0 cap_cmim w=25.8e-6 l=25.8e-6 m=1

xdut vpin vrail 0 vref trim0 trim1 flag milldam_guard

.control
set num_threads=1

* run mid code, then each strap code, reading the pin at the comparator edge
echo running mid code
* Steps of at most 30 ns, the longest tried at which every corner ran with the
* figures of 20 ns steps (doc/failures.md)
tran 30n 80u 0 30n uic
let above = v(xdut.cmp) - v(xdut.vctl)/2
meas tran t_mid when above=0 rise=1 from=40u
meas tran trip_mid find v(vpin) at=$&t_mid
set trip_mid_v = "$&trip_mid"
destroy all

echo running TRIM0 tied low
alter rstrap0 1
tran 30n 80u 0 30n uic
let above = v(xdut.cmp) - v(xdut.vctl)/2
meas tran t_0 when above=0 rise=1 from=40u
meas tran trip_0 find v(vpin) at=$&t_0
set trip_0_v = "$&trip_0"
destroy all

echo running TRIM1 tied low
alter rstrap0 1e12
alter rstrap1 1
tran 30n 80u 0 30n uic
let above = v(xdut.cmp) - v(xdut.vctl)/2
meas tran t_1 when above=0 rise=1 from=40u
meas tran trip_1 find v(vpin) at=$&t_1
set trip_1_v = "$&trip_1"
destroy all

echo running both straps tied low
alter rstrap0 1
tran 30n 80u 0 30n uic
let above = v(xdut.cmp) - v(xdut.vctl)/2
meas tran t_2 when above=0 rise=1 from=40u
meas tran trip_2 find v(vpin) at=$&t_2

* keep each trip as text: destroy all drops the earlier runs' vectors
let shift_trim0_mv = ($trip_0_v - $trip_mid_v)*1000
let shift_trim1_mv = ($trip_1_v - $trip_mid_v)*1000
let shift_both_mv = (trip_2 - $trip_mid_v)*1000
echo "trip_mid_v = $trip_mid_v"
echo "shift_trim0_mv = $&shift_trim0_mv"
echo "shift_trim1_mv = $&shift_trim1_mv"
echo "shift_both_mv = $&shift_both_mv"
.endc
.end
