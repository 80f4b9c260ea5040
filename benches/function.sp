Whole function: on at the corner supply, blocked at 5 V, on again after the release

.include spice/well_junction.spice
.include spice/milldam_guard.spice

* drive the pin through 1 ohm; the reference leads the pin and is applied through 10 kOhm
vsupply supply 0 pwl(0 0 10u {vdd} 35u {vdd} 45u 5 70u 5 80u {vdd} 105u {vdd})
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
echo running the function sequence
tran 20n 105u 0 20n

* sample each phase at its end
meas tran pin_on find v(vpin) at=30u
meas tran rail_on find v(vrail) at=30u
meas tran flag_on find v(flag) at=30u
meas tran rail_off find v(vrail) at=65u
meas tran flag_off find v(flag) at=65u
meas tran vctl_off find v(xdut.vctl) at=65u
meas tran pin_back find v(vpin) at=100u
meas tran rail_back find v(vrail) at=100u
meas tran flag_back find v(flag) at=100u

* judge the three phases
let on_ok = ((pin_on - rail_on) lt 0.2) * (flag_on lt 0.4)
let off_ok = (rail_off lt 0.3) * (flag_off gt 0.7*vctl_off)
let back_ok = ((pin_back - rail_back) lt 0.2) * (flag_back lt 0.4)
echo on phase $&on_ok, blocked phase $&off_ok, released phase $&back_ok
let ok = on_ok*off_ok*back_ok
echo "ok = $&ok"
.endc
.end
