Reverse plug: pin from 0 V to -5 V in 10 us, from all nodes at 0 V

.include spice/well_junction_ngspice45.spice
.include spice/milldam_guard.spice

* The wells of the stack, VCTL and NW2 forward-bias to the substrate here, past
* the sidewall transition where the kit's ddnwpsub stops ngspice 45, so this
* bench takes the junction's stand-in (signoff/pending, reverse_ramp).

* ramp the pin through 1 ohm from all nodes at 0 V, then hold -5 V for 20 us
vsupply supply 0 pwl(0 0 10u -5 30u -5)
rsupply supply vpin 1
bref refsource 0 v = max(0, min(1.2, 0.6*v(supply)))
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
echo running the 0 to -5 V ramp
tran 50n 30u 0 50n uic
write vmax.raw

* take the pin current at the end and its peak
let ipin = abs(i(vsupply))
meas tran ipin_end find ipin at=30u
meas tran ipin_peak max ipin
let ipin_ma = ipin_end*1000
let ipin_peak_ma = ipin_peak*1000
echo "ipin_ma = $&ipin_ma"
echo "ipin_peak_ma = $&ipin_peak_ma"
.endc
.end
