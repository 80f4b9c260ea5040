Back-feed: pin held at 0 V while the rail is held at 3.3 V

.include spice/well_junction.spice
.include spice/milldam_guard.spice

* hold the pin at 0 V through 1 ohm, raise the rail to 3.3 V through 1 ohm
vsupply supply 0 0
rsupply supply vpin 1
vref vref 0 0
vrailhold railhold 0 pwl(0 0 10u 3.3 50u 3.3)
rrailhold railhold vrail 1
xcload vrail 0 cap_cmim w=258.2e-6 l=258.2e-6 m=1
xcflag flag 0 cap_cmim w=25.8e-6 l=25.8e-6 m=1

xdut vpin vrail 0 vref trim0 trim1 flag milldam_guard

.control
set num_threads=1
* keep the device terminals, not the models' internal nodes, in the raw
save nointernals
echo running the rail ramp with the pin held at 0 V
tran 20n 50u 0 20n uic
write vmax.raw

* take the current out of the pin at the end
let ipin = i(vsupply)
let ipin_ma = abs(ipin[length(ipin)-1])*1000
echo "ipin_ma = $&ipin_ma"
.endc
.end
