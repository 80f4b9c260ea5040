Power-down from the supply to 0 V in 10 us, from the on state

.include spice/well_junction.spice
.include spice/milldam_guard.spice

* power up to the supply, then take the pin to 0 V in 10 us
vsupply supply 0 pwl(0 0 10u {vdd} 40u {vdd} 50u 0 80u 0)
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
echo running power-up and the power-down
* Steps of at most 20 ns, the longest tried at which every corner ran with
* the figures of 10 ns steps (doc/failures.md)
tran 20n 80u 0 20n uic
write vmax.raw

* judge completion from this run's own time axis
let tend = time[length(time)-1]
let completed = tend ge 79.9u
echo "completed = $&completed"

* report the lowest well and gate, which must stay within a diode of VSS
let low_w2 = vecmin(v(xdut.w2))
let low_w1 = vecmin(v(xdut.w1))
let low_w3 = vecmin(v(xdut.w3))
let low_g1 = vecmin(v(xdut.xstack.g1))
let low_g2 = vecmin(v(xdut.xstack.g2))
let low_g3 = vecmin(v(xdut.xstack.g3))
echo "lowest_w1_v = $&low_w1"
echo "lowest_w2_v = $&low_w2"
echo "lowest_w3_v = $&low_w3"
echo "lowest_g1_v = $&low_g1"
echo "lowest_g2_v = $&low_g2"
echo "lowest_g3_v = $&low_g3"
.endc
.end
