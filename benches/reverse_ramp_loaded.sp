Reverse ramp, loaded: pin from the on state to -5 V in 10 us, 10 mA and 100 pF on the rail

.include spice/well_junction_ngspice45.spice
.include spice/milldam_guard.spice

* The wells of the stack, VCTL and NW2 forward-bias to the substrate below
* VSS, past the sidewall transition where the kit's ddnwpsub stops ngspice 45,
* so this bench takes the junction's stand-in (signoff/pending, reverse_ramp).

* power up to the supply, settle 20 us, fall to -5 V in 10 us, hold 20 us
vsupply supply 0 pwl(0 0 10u {vdd} 30u {vdd} 40u -5 60u -5)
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
echo running power-up and the fall to -5 V
tran 50n 60u 0 50n uic
write vmax.raw

* judge completion from this run's own time axis
let tend = time[length(time)-1]
let completed = tend ge 59.99u
echo "completed = $&completed"

* take the pin current at the end of the -5 V hold, and its peak below VSS
let ipin = abs(i(vsupply))
let below = v(supply) lt 0
meas tran ipin_end find ipin at=60u
let ipin_ma = ipin_end*1000
let ipin_peak_ma = vecmax(ipin*below)*1000
echo "ipin_ma = $&ipin_ma"
echo "ipin_peak_ma = $&ipin_peak_ma"
.endc
.end
