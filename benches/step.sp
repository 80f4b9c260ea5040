Overvoltage step from the supply to 8 V in 10 us into 10 mA and 100 pF

.include spice/well_junction.spice
.include spice/milldam_guard.spice

* power up to the supply (3.3 V at tt), then step the pin to 8 V in 10 us
vsupply supply 0 pwl(0 0 10u {vdd} 40u {vdd} 50u 8 70u 8)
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
echo running power-up and the step
* Steps of at most 30 ns, the longest tried at which every corner and sample
* ran with the figures of 20 ns steps (doc/failures.md)
tran 30n 70u 0 30n uic
write vmax.raw

* take the rail peak after the step starts
meas tran rail_peak_v max v(vrail) from=40u to=70u
echo "rail_peak_v = $&rail_peak_v"

* find the trip on FLAG, then check the sharing 1 us later
meas tran t_trip when v(flag)=1.0 rise=1 from=40u
let t_share = t_trip + 1u
meas tran vpin_share find v(vpin) at=$&t_share
meas tran n1_share find v(xdut.xstack.n1) at=$&t_share
meas tran n2_share find v(xdut.xstack.n2) at=$&t_share
let third = vpin_share/3
let err1 = abs(n1_share - 2*third)/third*100
let err2 = abs(n2_share - third)/third*100
let share_error_pct = err1
if err2 > err1
  let share_error_pct = err2
end
echo "trip_pin_v = $&vpin_share"
echo "share_error_pct = $&share_error_pct"
.endc
.end
