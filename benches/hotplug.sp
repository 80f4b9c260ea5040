Hot plug: pin from 0 V to 8 V in 10 us, from all nodes at 0 V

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
echo running the 0 to 8 V ramp
tran 10n 40u 0 10n uic
write vmax.raw
meas tran rail_peak_v max v(vrail)
echo "rail_peak_v = $&rail_peak_v"
.endc
.end
