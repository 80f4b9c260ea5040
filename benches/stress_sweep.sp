Device voltages over a slow 0 to 8 V sweep of the pin, through the supply level

.include spice/well_junction.spice
.include spice/milldam_guard.spice

* raise the pin through 1 ohm to the supply, let the switch close, then sweep on to 8 V
vsupply supply 0 pwl(0 0 10u {vdd} 30u {vdd} 230u 8 250u 8)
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
echo running the 0 to 8 V sweep
* Steps of at most 30 ns: with 40 and 50 ns a step landed on the undervoltage
* comparator's edge at power-up in mismatch samples at slow_cold, and Newton
* diverged there (doc/failures.md)
tran 50n 250u 0 30n uic

* write every node for the worst-device-voltage script
write vmax.raw

* report the rail at the top of the sweep
meas tran rail_top find v(vrail) at=249u
echo "rail_top_v = $&rail_top"
.endc
.end
