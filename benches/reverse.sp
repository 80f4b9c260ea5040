Pin at -5 V with the rail held at 0 V and at 3.3 V

.include spice/milldam_guard.spice

* hold the pin at -5 V and the rail through 1 ohm each
vsupply supply 0 -5
rsupply supply vpin 1
vref vref 0 0
vrailhold railhold 0 0
rrailhold railhold vrail 1
xcload vrail 0 cap_cmim w=258.2e-6 l=258.2e-6 m=1
xcflag flag 0 cap_cmim w=25.8e-6 l=25.8e-6 m=1

xdut vpin vrail 0 vref trim0 trim1 flag milldam_guard

.control
set num_threads=1
set appendwrite

* Start from the operating point and hold, so no well crosses 0.25 V forward
* during the run: ngspice 45 cannot integrate the kit's well-diode corner
* capacitance through that point (see doc/failures.md).
echo running the rail held at 0 V
op
tran 10n 2u
write vmax.raw
let ipin = -i(vsupply)
let ipin_rail0_ma = abs(ipin[length(ipin)-1])*1000
let n1_rail0 = v(xdut.xstack.n1)[length(time)-1] - v(vpin)[length(time)-1]
echo "ipin_rail0_ma = $&ipin_rail0_ma"
echo "n1_above_pin_rail0_v = $&n1_rail0"
destroy all

echo running the rail held at 3.3 V
alter vrailhold dc 3.3
op
tran 10n 2u
write vmax.raw
let ipin = -i(vsupply)
let ipin_rail33_ma = abs(ipin[length(ipin)-1])*1000
let n1_rail33 = v(xdut.xstack.n1)[length(time)-1] - v(vpin)[length(time)-1]
echo "ipin_rail33_ma = $&ipin_rail33_ma"
echo "n1_above_pin_rail33_v = $&n1_rail33"
.endc
.end
