Device voltages over a slow 0 to 8 V sweep of the pin, through the supply level

.include spice/well_junction.spice
.include spice/milldam_guard.spice

* raise the pin through 1 ohm to the supply, let the switch close, then sweep on to 8 V
* Power up in 10 us, with a breakpoint every 100 ns from 6 to 10 us on the
* same straight ramp: the undervoltage comparator's and the ready detector's
* edges fall there at every corner, and ngspice takes short steps after each
* breakpoint, where a 40 or 50 ns step landed on those edges in mismatch
* samples at slow_cold and Newton diverged (doc/failures.md)
vsupply supply 0 pwl(0 0
+ 6.0u {0.60*vdd} 6.1u {0.61*vdd} 6.2u {0.62*vdd} 6.3u {0.63*vdd} 6.4u {0.64*vdd} 6.5u {0.65*vdd} 6.6u {0.66*vdd} 6.7u {0.67*vdd}
+ 6.8u {0.68*vdd} 6.9u {0.69*vdd} 7.0u {0.70*vdd} 7.1u {0.71*vdd} 7.2u {0.72*vdd} 7.3u {0.73*vdd} 7.4u {0.74*vdd} 7.5u {0.75*vdd}
+ 7.6u {0.76*vdd} 7.7u {0.77*vdd} 7.8u {0.78*vdd} 7.9u {0.79*vdd} 8.0u {0.80*vdd} 8.1u {0.81*vdd} 8.2u {0.82*vdd} 8.3u {0.83*vdd}
+ 8.4u {0.84*vdd} 8.5u {0.85*vdd} 8.6u {0.86*vdd} 8.7u {0.87*vdd} 8.8u {0.88*vdd} 8.9u {0.89*vdd} 9.0u {0.90*vdd} 9.1u {0.91*vdd}
+ 9.2u {0.92*vdd} 9.3u {0.93*vdd} 9.4u {0.94*vdd} 9.5u {0.95*vdd} 9.6u {0.96*vdd} 9.7u {0.97*vdd} 9.8u {0.98*vdd} 9.9u {0.99*vdd}
+ 10u {vdd} 30u {vdd} 230u 8 250u 8)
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
tran 50n 250u 0 50n uic

* write every node for the worst-device-voltage script
write vmax.raw

* report the rail at the top of the sweep
meas tran rail_top find v(vrail) at=249u
echo "rail_top_v = $&rail_top"
.endc
.end
