Rail drop at 10 mA

.include spice/well_junction.spice
.include spice/milldam_guard.spice

* ramp the pin to the supply through 1 ohm, then draw 10 mA from the rail
vsupply supply 0 pwl(0 0 10u {vdd} 80u {vdd})
rsupply supply vpin 1
bref refsource 0 v = min(1.2, 0.6*v(supply))
rref refsource vref 10k
iload vrail 0 pwl(0 0 30u 0 35u 10m 80u 10m)
xcload vrail 0 cap_cmim w=258.2e-6 l=258.2e-6 m=1
xcflag flag 0 cap_cmim w=25.8e-6 l=25.8e-6 m=1

xdut vpin vrail 0 vref trim0 trim1 flag milldam_guard

.control
set num_threads=1
echo running power-up and the 10 mA load
tran 20n 80u 0 50n

* measure the drop and each pass device at the end
meas tran vpin_end find v(vpin) at=78u
meas tran vrail_end find v(vrail) at=78u
let drop_mv = (vpin_end - vrail_end)*1000
echo "drop_mv = $&drop_mv"
meas tran n1_end find v(xdut.xstack.n1) at=78u
meas tran n2_end find v(xdut.xstack.n2) at=78u
meas tran g1_end find v(xdut.xstack.g1) at=78u
meas tran g2_end find v(xdut.xstack.g2) at=78u
meas tran g3_end find v(xdut.xstack.g3) at=78u
let vsg_p1_v = vpin_end - g1_end
let vsg_p2_v = n1_end - g2_end
let vsg_p3_v = n2_end - g3_end
let vsd_p1_mv = (vpin_end - n1_end)*1000
let vsd_p2_mv = (n1_end - n2_end)*1000
let vsd_p3_mv = (n2_end - vrail_end)*1000
echo "vsg_p1_v = $&vsg_p1_v"
echo "vsg_p2_v = $&vsg_p2_v"
echo "vsg_p3_v = $&vsg_p3_v"
echo "vsd_p1_mv = $&vsd_p1_mv"
echo "vsd_p2_mv = $&vsd_p2_mv"
echo "vsd_p3_mv = $&vsd_p3_mv"
.endc
.end
