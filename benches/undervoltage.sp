Undervoltage release and re-close: the pin down to 2.0 V and back at 20 mV/us

* The levels are read where UVLOW crosses half of VCTL, so the comparator's own
* delay, about 0.3 us here, adds some 6 mV to each. The undervoltage
* comparator's tail is read at the same instants.

.include spice/well_junction.spice
.include spice/milldam_guard.spice

* power up, hold, then ramp the pin to 2.0 V and back to the supply at 20 mV/us
.param tdown={(vdd - 2.0)*50e-6}
vsupply supply 0 pwl(0 0 10u {vdd} 30u {vdd} {30u + tdown} 2.0 {30u + 2*tdown} {vdd} 200u {vdd})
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
* keep the pin, the rail and the undervoltage comparator's nodes
save v(supply) v(vpin) v(vrail) v(flag) v(xdut.vctl) v(xdut.uvlow) v(xdut.uvtap) v(xdut.refuv) v(xdut.xuvcomp.tail) v(xdut.con)
echo running the pin down to 2.0 V and back
tran 50n 200u 0 50n uic

* find the release (UVLOW rising) after the hold, and the re-close (UVLOW falling) after it
let uv_side = v(xdut.uvlow) - 0.5*v(xdut.vctl)
meas tran t_release when uv_side=0 rise=1 from=30u
meas tran t_close when uv_side=0 fall=1 from=t_release
meas tran release_v find v(vpin) at=t_release
meas tran close_v find v(vpin) at=t_close
let uv_hyst_mv = (close_v - release_v)*1000

* read the tail of the undervoltage comparator at both instants, and its least
meas tran tail_release find v(xdut.xuvcomp.tail) at=t_release
meas tran tail_close find v(xdut.xuvcomp.tail) at=t_close
let tail_least = tail_release
if tail_close lt tail_least
  let tail_least = tail_close
end
let uv_tail_mv = tail_least*1000

* confirm the rail was cut after the release and is back after the re-close
let t_before = t_close - 1u
meas tran rail_low find v(vrail) at=$&t_before
let tend = time[length(time)-1]
let rail_end = v(vrail)[length(time)-1]
let pin_end = v(vpin)[length(time)-1]
let rail_back = (tend ge 199.9u)*((pin_end - rail_end) le 0.2)*(rail_low lt 1.0)
echo "release_v = $&release_v"
echo "close_v = $&close_v"
echo "uv_hyst_mv = $&uv_hyst_mv"
echo "uv_tail_mv = $&uv_tail_mv"
echo "rail_back = $&rail_back"
.endc
.end
