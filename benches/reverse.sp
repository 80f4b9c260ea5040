Pin at -5 V with the rail held at 0 V and at 3.3 V

.include spice/well_junction.spice
.include spice/milldam_guard.spice

* hold the pin and the rail through 1 ohm each
vsupply supply 0 -5
rsupply supply vpin 1
vref vref 0 0
vrailhold railhold 0 0
rrailhold railhold vrail 1
xcload vrail 0 cap_cmim w=258.2e-6 l=258.2e-6 m=1
xcflag flag 0 cap_cmim w=25.8e-6 l=25.8e-6 m=1

xdut vpin vrail 0 vref trim0 trim1 flag milldam_guard

* start the control path at 0 V
* With VCTL a diode below VSS every device of the control path is off, so its
* nodes see only leakage (1e-20 A at slow_cold). A DC solution is singular there,
* and no walk of the pin or operating point converges at tt or slow_cold. Those
* nodes keep the 0 V they had unpowered: the operating point holds them there,
* and the transient lets them go for 20 us. Every node of the pass stack is
* solved at -5 V. Where a DC walk from 0 to -5 V converges (slow_hot, fast_hot,
* and tt with the rail at 0 V), it gives the same currents to four digits.
.ic v(xdut.xdriver.bstb)=0 v(xdut.xdriver.cmpb)=0 v(xdut.xdriver.conb)=0
.ic v(xdut.xdriver.coni)=0 v(xdut.xdriver.dly)=0 v(xdut.xdriver.dlyb)=0
.ic v(xdut.xdriver.flagi)=0 v(xdut.xdriver.flagn)=0 v(xdut.xdriver.nba)=0
.ic v(xdut.xdriver.nca)=0 v(xdut.xdriver.nfa)=0 v(xdut.xdriver.nr)=0
.ic v(xdut.xcomparator.first)=0 v(xdut.xcomparator.mirror)=0
.ic v(xdut.xcomparator.second)=0 v(xdut.xcomparator.tail)=0
.ic v(xdut.xdivider.cmpb)=0 v(xdut.xdivider.t0b)=0
.ic v(xdut.xbias.extra)=0 v(xdut.xbias.inject)=0 v(xdut.xbias.limit)=0
.ic v(xdut.xbias.mirror)=0 v(xdut.xbias.startup)=0 v(xdut.xclamp.n2)=0
.ic v(xdut.con)=0 v(xdut.boost)=0 v(xdut.puon)=0 v(xdut.dison)=0
.ic v(xdut.cmp)=0 v(xdut.vbn)=0 v(xdut.vbp)=0 v(flag)=0 v(trim0)=0 v(trim1)=0
.ic v(xdut.xdriver.na)=0 v(xdut.xdriver.nab)=0 v(xdut.xdriver.sx)=0 v(xdut.xdriver.sy)=0
.ic v(xdut.xdriver.rsm)=0 v(xdut.uvok)=0 v(xdut.uvlow)=0
.ic v(xdut.xuvcomp.first)=0 v(xdut.xuvcomp.mirror)=0
.ic v(xdut.xuvcomp.second)=0 v(xdut.xuvcomp.tail)=0

.control
set num_threads=1
* keep the device terminals, not the models' internal nodes, in the raw
save nointernals
set appendwrite

* A pin ramp cannot stand in for the operating point: ngspice 45 stops every
* transient where a well crosses 0.255 V of forward bias (doc/failures.md).
echo holding the pin at -5 V with the rail at 0 V
tran 20n 20u 0 20n
let last = length(time) - 1
let done = time[last] ge 19.99u
if done
  write vmax.raw
  let ipin_rail0_ma = abs(i(vsupply)[last])*1000
  let n1_rail0 = v(xdut.xstack.n1)[last] - v(vpin)[last]
  echo "ipin_rail0_ma = $&ipin_rail0_ma"
  echo "n1_above_pin_rail0_v = $&n1_rail0"
else
  echo the hold with the rail at 0 V stopped early
end
destroy all

echo holding the pin at -5 V with the rail at 3.3 V
alter vrailhold dc 3.3
tran 20n 20u 0 20n
let last = length(time) - 1
let done = time[last] ge 19.99u
if done
  write vmax.raw
  let ipin_rail33_ma = abs(i(vsupply)[last])*1000
  let n1_rail33 = v(xdut.xstack.n1)[last] - v(vpin)[last]
  echo "ipin_rail33_ma = $&ipin_rail33_ma"
  echo "n1_above_pin_rail33_v = $&n1_rail33"
else
  echo the hold with the rail at 3.3 V stopped early
end
.endc
.end
