Supply sequence: the supply, 8 V, the supply, 0 V, -5 V and the supply, 10 us edges, 10 mA

.include spice/well_junction_ngspice45.spice
.include spice/milldam_guard.spice

* The wells of the stack, VCTL and NW2 forward-bias to the substrate below
* VSS, past the sidewall transition where the kit's ddnwpsub stops ngspice 45,
* so this bench takes the junction's stand-in (signoff/pending, reverse_ramp).

* power up in 10 us, then hold each level 40 us with 10 us edges between them
vsupply supply 0 pwl(0 0 10u {vdd} 50u {vdd} 60u 8 100u 8 110u {vdd} 150u {vdd}
+ 160u 0 200u 0 210u -5 250u -5 260u {vdd} 300u {vdd})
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
echo running the supply sequence
tran 20n 300u 0 20n uic
write vmax.raw

* judge completion from this run's own time axis
let tend = time[length(time)-1]
let completed = tend ge 299.99u
echo "completed = $&completed"

* check the rail within 200 mV of the pin at the end of each return to the supply
let rail_gap = v(vpin) - v(vrail)
meas tran gap_after_ov find rail_gap at=150u
meas tran gap_after_reverse find rail_gap at=299.9u
let rail_back_after_ov = gap_after_ov lt 0.2
let rail_back_after_reverse = gap_after_reverse lt 0.2
echo "rail_back_after_ov = $&rail_back_after_ov"
echo "rail_back_after_reverse = $&rail_back_after_reverse"

* take the pin current at the end of the -5 V hold, and its peak below VSS
let ipin = abs(i(vsupply))
let below = v(supply) lt 0
meas tran ipin_end find ipin at=250u
let ipin_ma = ipin_end*1000
let ipin_peak_ma = vecmax(ipin*below)*1000
echo "ipin_ma = $&ipin_ma"
echo "ipin_peak_ma = $&ipin_peak_ma"
.endc
.end
