Well junction: the ngspice 45 stand-in against the kit's ddnwpsub

.include spice/well_junction_ngspice45.spice

* size the junctions as W1, VCTL's well and NW2 of the top level
* Each kit element and its stand-in hang on their own 0 V sense source from one
* drive node. The drive is the well's voltage, so the junction's forward bias
* is minus the drive.
vdrive drive 0 dc 0 ac 1
vkit1 drive k1 0
vkit2 drive k2 0
vkit3 drive k3 0
vsub1 drive s1 0
vsub2 drive s2 0
vsub3 drive s3 0
xkit1 k1 0 ddnwpsub w=717.63e-6 l=8.93e-6
xkit2 k2 0 ddnwpsub w=45e-6 l=45e-6
xkit3 k3 0 ddnwpsub w=12e-6 l=12e-6
xsub1 s1 0 well_junction w=717.63e-6 l=8.93e-6
xsub2 s2 0 well_junction w=45e-6 l=45e-6
xsub3 s3 0 well_junction w=12e-6 l=12e-6

* the driven ramps, kit and stand-in each on its own source
* Each ramp runs from 3 V of reverse bias into forward bias past the corner
* element's transition (half its php: 0.34 V at -40 C, 0.255 V at 27 C,
* 0.13 V at 125 C) and short of the area element's (0.39, 0.32 and 0.21 V),
* where the kit's element stops the run. Each runs while the other holds at
* 3 V, so that neither's steps limit the other.
vunitkit unitkit 0 pwl(0 0 10u 1 12u 1)
vunitsub unitsub 0 pwl(0 0 12u 0)
bwellkit wk 0 v = 3 - (3 + 0.29 - 1.05e-3*(temper - 27))*v(unitkit)
bwellsub ws 0 v = 3 - (3 + 0.29 - 1.05e-3*(temper - 27))*v(unitsub)
vrampkit wk rk 0
vrampsub ws rs 0
xrampkit rk 0 ddnwpsub w=717.63e-6 l=8.93e-6
xrampsub rs 0 well_junction w=717.63e-6 l=8.93e-6

.control
set num_threads=1

* sweep the junction from 5 V reverse to 0.7 V forward
echo sweeping the junctions from -5 V to +0.7 V of bias
dc vdrive -0.7 5 0.005
let bias = -v(drive)
let used = abs(bias) gt 1e-3
let dc_error_pct = 0
foreach size 1 2 3
  let kit = i(vkit$size)
  let sub = i(vsub$size)
  let error = 100*abs(sub - kit)/abs(kit)*used
  let worst = maximum(error)
  if worst gt dc_error_pct
    let dc_error_pct = worst
  end
end
echo "dc_error_pct = $&dc_error_pct"
destroy all

* compare the small-signal capacitance below the first transition
* The corner element steps at fcs*php, 0.255 V at 27 C and about 0.13 V at
* 125 C, so the bias stops at 0.1 V forward.
echo comparing capacitance from -5 V to +0.1 V of bias at 100 kHz
let cap_error_pct = 0
let cap_w1_pf = 0
let step = 0
while step le 51
  let point = -5 + 0.1*step
  let drive_v = -point
  alter vdrive dc = drive_v
  ac lin 1 100k 100k
  foreach size 1 2 3
    let ckit = imag(i(vkit$size))/(2*pi*100e3)
    let csub = imag(i(vsub$size))/(2*pi*100e3)
    let error = 100*abs(csub - ckit)/abs(ckit)
    if error gt cap_error_pct
      let cap_error_pct = error
    end
  end
  if step eq 50
    let cap_w1_pf = abs(imag(i(vkit1)))/(2*pi*100e3)*1e12
  end
  destroy all
  let step = step + 1
end
echo "cap_error_pct = $&cap_error_pct"
echo "cap_w1_zero_bias_pf = $&cap_w1_pf"

* drive W1's junction from 3 V reverse into forward bias in 10 us
* The kit's charge steps by about 2 fC at the corner element's transition, and
* the truncation-error test then rejects every step however short. For this
* ramp alone chgtol is 1 pC, so that the step is taken and its spike shows; the
* stand-in's ramp runs at the default 10 fC.
echo ramping the kit's W1 junction
alter vdrive dc = 0
option chgtol=1e-12
tran 1n 12u 0 2n
option chgtol=1e-14
let ikit = -i(vrampkit)
let qkit = integ(ikit)
meas tran kit_end find ikit at=9.99u
meas tran kit_peak max ikit from=0 to=9.99u
meas tran kit_charge find qkit at=9.99u
set kit_end = "$&kit_end"
set kit_peak = "$&kit_peak"
set kit_charge = "$&kit_charge"
destroy all

echo ramping the stand-in's W1 junction
alter @vunitkit[pwl] = [ 0 0 12u 0 ]
alter @vunitsub[pwl] = [ 0 0 10u 1 12u 1 ]
tran 1n 12u 0 2n
let isub = -i(vrampsub)
let qsub = integ(isub)
meas tran sub_end find isub at=9.99u
meas tran sub_peak max isub from=0 to=9.99u
meas tran sub_charge find qsub at=9.99u

* charge the kit element took beyond the stand-in
let charge_step_fc = ($kit_charge - sub_charge)*1e15
echo "charge_step_fc = $&charge_step_fc"

* peak current against the current at the end of the ramp
let spike_kit_ratio = $kit_peak/$kit_end
let spike_standin_ratio = sub_peak/sub_end
let spike_kit_ua = $kit_peak*1e6
let ramp_end_ua = sub_end*1e6
echo "spike_kit_ua = $&spike_kit_ua"
echo "ramp_end_ua = $&ramp_end_ua"
echo "spike_kit_ratio = $&spike_kit_ratio"
echo "spike_standin_ratio = $&spike_standin_ratio"
.endc
.end
