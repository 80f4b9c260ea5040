Control current at the corner supply, from the end of a transient

.include spice/well_junction.spice
.include spice/milldam_guard.spice

* power up through 1 ohm and settle
vsupply supply 0 pwl(0 0 10u {vdd} 80u {vdd})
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
echo running power-up and settling
tran 20n 80u 0 20n uic

* average pin current less load current over the last 10 us
let ipin = -i(vsupply)
let iload = v(vrail)/330
meas tran pin_avg avg ipin from=70u to=80u
meas tran load_avg avg iload from=70u to=80u
let control_ua = (pin_avg - load_avg)*1e6
echo "control_ua = $&control_ua"
.endc
.end
