pass_stack: drop at 10 mA with the stack driven on

.include spice/well_junction.spice

* ramp the pin through 1 ohm to the supply, then draw 10 mA from the rail
vsupply supply 0 pwl(0 0 10u {vdd} 40u {vdd})
rsupply supply vpin 1
iload vrail 0 pwl(0 0 20u 0 22u 10m 40u 10m)
xcload vrail 0 cap_cmim w=258.2e-6 l=258.2e-6 m=1

* make VCTL and VBN as the circuit does
xclamp vpin vctl 0 nw2 ctl_clamp
xwellclamp nw2 0 well_junction w=12e-6 l=12e-6
xwellctl vctl 0 well_junction w=45e-6 l=45e-6
xbias vctl 0 vbn vbp bias

* hold the controls at their on-state levels through the driver's output devices
* CON high through the 4u/0.5u PMOS, BOOST low through the 1u/0.5u NMOS,
* PUON and DISON low through the 2u/0.5u NMOS: on-resistance at tt, 2 V of gate
rcon con vctl 2.3k
rboost boost 0 2.6k
rpuon puon 0 1.2k
rdison dison 0 1.2k

* the pass stack with the top level's well junctions
xstack vpin vrail 0 vctl vbn con boost puon dison w1 w2 w3 pass_stack
xwell1 w1 0 well_junction w=717.63e-6 l=8.93e-6
xwell2 w2 0 well_junction w=579.38e-6 l=9.56e-6
xwell3 w3 0 well_junction w=564.62e-6 l=9.68e-6

* add the top level's wire loads
xwire_vpin vpin 0 cparasitic c=500f
xwire_vrail vrail 0 cparasitic c=500f
xwire_vctl vctl 0 cparasitic c=60f
xwire_vbn vbn 0 cparasitic c=120f
xwire_vbp vbp 0 cparasitic c=20f
xwire_con con 0 cparasitic c=60f
xwire_boost boost 0 cparasitic c=60f
xwire_puon puon 0 cparasitic c=40f
xwire_dison dison 0 cparasitic c=40f

.control
set num_threads=1
echo running power-up and the 10 mA load
tran 20n 40u 0 50n uic

* average the drop and each device's share over the last 2 us
let drop = v(vpin) - v(vrail)
let vsd1 = v(vpin) - v(xstack.n1)
let vsd2 = v(xstack.n1) - v(xstack.n2)
let vsd3 = v(xstack.n2) - v(vrail)
meas tran drop_v avg drop from=38u to=40u
meas tran vsd1_v avg vsd1 from=38u to=40u
meas tran vsd2_v avg vsd2 from=38u to=40u
meas tran vsd3_v avg vsd3 from=38u to=40u
let drop_mv = drop_v*1000
let vsd_p1_mv = vsd1_v*1000
let vsd_p2_mv = vsd2_v*1000
let vsd_p3_mv = vsd3_v*1000
echo "drop_mv = $&drop_mv"
echo "vsd_p1_mv = $&vsd_p1_mv"
echo "vsd_p2_mv = $&vsd_p2_mv"
echo "vsd_p3_mv = $&vsd_p3_mv"
.endc
.end
