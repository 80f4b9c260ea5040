Reverse fall with the rail held, stand-in: pin from the on state down to 0 V, rail at 3.3 V

.include spice/well_junction.spice
.include spice/milldam_guard.spice

* The fall stops at 0 V: below it the wells of the stack, VCTL and NW2 cross
* 0.255 V of forward bias, where the kit's ddnwpsub stops every ngspice 45
* transient (doc/failures.md). The -5 V state itself is the reverse bench's.

* power up to the supply, then fall at (vdd + 5 V)/10 us and stop at 0 V
vsupply supply 0 pwl(0 0 10u {vdd} 60u {vdd} {60u + 10u*vdd/(vdd + 5)} 0 100u 0)
rsupply supply vpin 1
bref refsource 0 v = max(0, min(1.2, 0.6*v(supply)))
rref refsource vref 10k

* hold the rail at 3.3 V through 1 ohm from 50 us, in the on state
* Where the supply is not 3.3 V the held rail and the pin differ by up to
* 0.3 V across the switch until the fall.
vrailhold railhold 0 3.3
vholdon holdon 0 pwl(0 0 50u 0 51u 1)
shold railhold vrail holdon 0 swhold
.model swhold sw vt=0.5 vh=0.2 ron=1 roff=1e12

* load the rail with 10 mA at 3.3 V and 100 pF, and FLAG with 1 pF
rload vrail 0 330
xcload vrail 0 cap_cmim w=258.2e-6 l=258.2e-6 m=1
xcflag flag 0 cap_cmim w=25.8e-6 l=25.8e-6 m=1

xdut vpin vrail 0 vref trim0 trim1 flag milldam_guard

.control
set num_threads=1
* keep the device terminals, not the models' internal nodes, in the raw
save nointernals
echo running power-up and the fall to 0 V with the rail held
tran 10n 100u 0 10n uic

* print figures only from a run that reached its end
let last = length(time) - 1
let done = time[last] ge 99.99u
if done
  write vmax.raw
  let ipin_ma = abs(i(vsupply)[last])*1000
  echo "ipin_ma = $&ipin_ma"
else
  echo the fall stopped early
end
.endc
.end
