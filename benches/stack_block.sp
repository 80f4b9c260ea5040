pass_stack alone: drop at 10 mA with the controls fed through source impedances

.include spice/well_junction.spice

* The block alone, as drawn: no other cell of the project. The control path
* that drives it at the top level is replaced by its on-state levels behind
* the output impedances that the control blocks present.
*
* | Port               | Fed from                                             |
* |--------------------|------------------------------------------------------|
* | VPIN               | {vdd} through 1 ohm, 0 to {vdd} in 10 us             |
* | VRAIL              | 10 mA after power-up, 100 pF of cap_cmim             |
* | VCTL               | vctl_level through the clamp's 100 kOhm rhigh feed   |
* | VBN                | a bias unit: sg13_hv_nmos diode fed 0.8 uA from VCTL |
* | CON                | VCTL through the driver's PMOS on-resistance         |
* | BOOST, PUON, DISON | VSS through the driver's NMOS on-resistance          |
* | W1, W2, W3         | the top level's n-well junctions to the substrate    |
*
* | Figure      | Meaning                                                  |
* |-------------|----------------------------------------------------------|
* | drop_mv     | VPIN minus VRAIL, averaged over the last 2 us            |
* | vsd_p1_mv   | P1's share: VPIN minus N1                                |
* | vsd_p2_mv   | P2's share: N1 minus N2                                  |
* | vsd_p3_mv   | P3's share: N2 minus VRAIL                               |
* | vctl_v      | VCTL at the block, to confirm the feed                   |
* | vbn_v       | VBN at the block, to confirm the bias unit               |

* set the control supply level: the clamp's VCTL at tt with a 3.0 V pin and the
* whole control path as its load (1.87 V in the drop bench); behind the feed
* below, 1.9 V leaves the block about 1.84 V
.param vctl_level = 1.9

* ramp the pin through 1 ohm to the supply, then draw 10 mA from the rail
vsupply supply 0 pwl(0 0 10u {vdd} 40u {vdd})
rsupply supply vpin 1
iload vrail 0 pwl(0 0 20u 0 22u 10m 40u 10m)
* 100 pF: the rail capacitor of the specification
xcload vrail 0 cap_cmim w=258.2e-6 l=258.2e-6 m=1

* feed VCTL as the clamp does: its level rises with the pin, behind its feed
* resistor (ctl_clamp's R1, 1u/70u rhigh, about 100 kOhm), which is larger than
* the clamp's output resistance and so the weaker, safer feed
vctlsource ctlsource 0 pwl(0 0 10u {vctl_level} 40u {vctl_level})
xrctl ctlsource vctl 0 rhigh w=1e-6 l=70e-6 m=1 b=0

* make VBN with one bias unit fed from VCTL
* 0.5u/400u rhigh, about 1.3 MOhm: 0.8 uA into the diode at tt, the bias's unit
xrbn vctl vbn 0 rhigh w=0.5e-6 l=400e-6 m=1 b=0
* 2u/4u: the bias's output diode M1, which the stack's sinks copy
xmbn vbn vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=1

* hold the controls at their on-state levels through the driver's output devices
* rppd at the on-resistance of each at tt with about 2 V of gate
* CON high through the 4u/0.5u PMOS, about 2.3 kOhm
xrcon con vctl 0 rppd w=0.5e-6 l=4.25e-6 m=1 b=0
* BOOST low through the 1u/0.5u NMOS, about 2.6 kOhm
xrboost boost 0 0 rppd w=0.5e-6 l=4.85e-6 m=1 b=0
* PUON and DISON low through the 2u/0.5u NMOS, about 1.2 kOhm
xrpuon puon 0 0 rppd w=0.5e-6 l=2.1e-6 m=1 b=0
xrdison dison 0 0 rppd w=0.5e-6 l=2.1e-6 m=1 b=0

* the pass stack
xstack vpin vrail 0 vctl vbn con boost puon dison w1 w2 w3 pass_stack

* add the n-well to substrate junctions of the top level
* the kit's sg13_hv_pmos carries no well diode; these are the drawn wells, as in the top level
xwell1 w1 0 well_junction w=717.63e-6 l=8.93e-6
xwell2 w2 0 well_junction w=579.38e-6 l=9.56e-6
xwell3 w3 0 well_junction w=564.62e-6 l=9.68e-6

* add the top level's wire loads on the block's ports
xwire_vpin vpin 0 cparasitic c=500f
xwire_vrail vrail 0 cparasitic c=500f
xwire_vctl vctl 0 cparasitic c=60f
xwire_vbn vbn 0 cparasitic c=120f
xwire_con con 0 cparasitic c=60f
xwire_boost boost 0 cparasitic c=60f
xwire_puon puon 0 cparasitic c=40f
xwire_dison dison 0 cparasitic c=40f

.control
set num_threads=1
echo running power-up and the 10 mA load
tran 20n 40u 0 50n uic

* average the drop and each device's share over the last 2 us
let drop = v(vpin) - v(vrail)
let vsd1 = v(vpin) - v(xstack.n1)
let vsd2 = v(xstack.n1) - v(xstack.n2)
let vsd3 = v(xstack.n2) - v(vrail)
meas tran drop_v avg drop from=38u to=40u
meas tran vsd1_v avg vsd1 from=38u to=40u
meas tran vsd2_v avg vsd2 from=38u to=40u
meas tran vsd3_v avg vsd3 from=38u to=40u
let drop_mv = drop_v*1000
let vsd_p1_mv = vsd1_v*1000
let vsd_p2_mv = vsd2_v*1000
let vsd_p3_mv = vsd3_v*1000
echo "drop_mv = $&drop_mv"
echo "vsd_p1_mv = $&vsd_p1_mv"
echo "vsd_p2_mv = $&vsd_p2_mv"
echo "vsd_p3_mv = $&vsd_p3_mv"

* confirm the control levels at the block over the same window
meas tran vctl_v avg v(vctl) from=38u to=40u
meas tran vbn_v avg v(vbn) from=38u to=40u
.endc
.end
