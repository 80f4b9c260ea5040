Pin at -5 V with the rail held at 0 V and at 3.3 V

.include spice/milldam_guard.spice

* hold the pin and the rail through 1 ohm each
vsupply supply 0 0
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

* Walk the pin from 0 V down to -5 V, each point solved from the last, so the
* -5 V state is the one a slow ramp reaches. An operating point taken at -5 V
* from scratch has no unique answer to start from and fails at tt and slow_cold.
echo running the pin down to -5 V with the rail held at 0 V
dc vsupply 0 -5 -0.05
write vmax.raw
let last = length(v(vpin)) - 1
let ipin_rail0_ma = abs(i(vsupply)[last])*1000
let n1_rail0 = v(xdut.xstack.n1)[last] - v(vpin)[last]
let pin_rail0 = v(vpin)[last]
echo "pin_rail0_v = $&pin_rail0"
echo "ipin_rail0_ma = $&ipin_rail0_ma"
echo "n1_above_pin_rail0_v = $&n1_rail0"
destroy all

echo running the pin down to -5 V with the rail held at 3.3 V
alter vrailhold dc 3.3
dc vsupply 0 -5 -0.05
write vmax.raw
let last = length(v(vpin)) - 1
let ipin_rail33_ma = abs(i(vsupply)[last])*1000
let n1_rail33 = v(xdut.xstack.n1)[last] - v(vpin)[last]
let pin_rail33 = v(vpin)[last]
echo "pin_rail33_v = $&pin_rail33"
echo "ipin_rail33_ma = $&ipin_rail33_ma"
echo "n1_above_pin_rail33_v = $&n1_rail33"
.endc
.end
