# Design failures

Each entry is a failure met while designing milldam-guard, with its cause and the fix now in the circuit or the benches. Figures come from scratch simulations of the schematic at tt unless a corner is named; the runs that sign the design off are listed in the README.

## Pass stack

### P1 takes the whole pin after a trip
With no holds on g2 and g3, a 3.3 to 8 V step opened P1, the rail fell at 100 V/us, and g2 and g3 rode down with their channels. N1 and N2 followed the rail and P1 held 7.56 V.
Cause: each gate of P2 and P3 is coupled mostly to its own channel, and nothing held it while the rail collapsed.
Fix: a hold string hung from g1 (taps T2 at 0.77 and T3 at 0.40 of g1) with an NMOS follower on each tap, fed from g1 and g2 through PMOS blocking diodes. P2 and P3 now stop conducting when N1 and N2 reach about two thirds and one third of the pin.

### Capacitive kick from g1 (tried, not used)
Capacitors of 11 pF from g1 to g2 and 5.5 pF from g1 to g3 kept every pass device at 2.69 V or less through the step at tt, but N2 still fell to the rail and g3 was pushed 0.57 V below VSS.
Cause: the kick is a fixed charge ratio, so the share depends on Vc and |Vtp| at each corner, and 16.5 pF of cmim is about 40% of the stack's area.
Fix: the active holds above.

### The hold string lags the gate edge
Without compensation, T2 still sat at its on-state level when the rail collapsed, N1 fell to 1.22 V and P1 reached 2.77 V.
Cause: the string's megaohm segments and the follower gates form a time constant of about a microsecond.
Fix: cap_cmim across each segment in the ratio of the resistors (2.0, 1.25 and 1.15 pF), so the taps follow a 100 ns edge of g1.

### Pull-up and cascodes overstressed in the first cut
The first cut put 7.5 V on the pull-up's gate and 6 V on a pull-down cascode.
Cause: the pull-up's gate sink was a switch, not a limited current, so it overran the gate clamp; the cascodes of every stack shared taps that suit only the stack of g1.
Fix: a ten-unit current sink on the pull-up gate; a cascode string of four taps (0.8, 0.6, 0.4, 0.2 of VPIN) with three cascodes for g1, two for g2 and the pull-up, and the VCTL-rail midpoint for g3 and the rail discharge.

### Junction current lifts N1 under reverse supply
With the rail held at 3.3 V and the pin at -5 V, the n+ drains of the g1 and pull-up-gate sinks and the well path fed 13 uA into N1, which rose from -2.23 V to -2.07 V and put 2.93 V on P1.
Cause: each n+ drain on a node that follows N1 is a forward junction to the substrate, limited only by its series rppd.
Fix: a PMOS blocking diode in series with each pull-down that can go below VSS (g1, g2, the pull-up gate). The NMOS drain below it then floats at about -0.5 V and no current reaches the gate. The wells keep 1 MOhm of rppd.

### Floating clamp nodes under reverse supply
The middle nodes of the three-diode gate clamps drifted up to the well (-0.5 V) and left 3.96 V on the top diode.
Cause: with the clamp reversed, those p+ nodes have no path but leakage to the well.
Fix: two-diode clamps with a 2 MOhm rhigh bleeder across the lower diode, which ties the middle node to the gate.

### A three-diode clamp in one well is far too high
Three diode-connected PMOS in the device's well gave 3.45 V at 1 uA at tt and 3.9 V at slow_cold.
Cause: body effect; the lower diodes sit up to 2 V below their well.
Fix: two diodes of 4u/0.5u, which give 1.7 to 2.05 V at the hold current and at most 2.62 V at 20 uA over the corners. The drop stays below 120 mV at slow_hot even at |Vgs| of 1.5 V.

### Own wells for clamp diodes (rejected)
Giving each clamp diode a well tied to its own source removes the body effect, but under reverse supply each such well is a new n-well to substrate junction with no series resistor, which pours current into g1.
Fix: none needed once two diodes suffice.

### Stuck state with the rail held
An operating point at -5 V with the rail held at 3.3 V found P3 on, N2 pinned to the rail and 4.2 V on P1 and P2. The gate selectors cannot act on a device that already conducts.
Cause: nothing defined g3 while P3's Vds was near zero, and the T3 clamp pulled g3 down into the T-string.
Fix: a weak 1u/10u PMOS from the rail to g3 with its gate on the VCTL-rail midpoint, and a T3 clamp of two 4u/0.5u diodes on a T-string of 6 MOhm. The state is now unique at tt.

### Well selectors in a well of their own
The well selectors first sat in their own n-well on the selector output, which under reverse supply is an unlimited junction into N1.
Fix: the selectors sit in the well they drive, behind the 1 MOhm well resistor.

### Pull-up left on after the release
After a release, g1 came down about 3 us late.
Cause: once its sink let go, nothing lifted the pull-up's gate, so the pull-up fought g1's pull-down.
Fix: 1 MOhm of rhigh from the well selector's output (the higher of VPIN and N1) to the pull-up gate. Taken from VPIN instead, it dragged the gate toward VPIN under reverse supply.

### Top cascode of g1's pull-down at 2.88 V
At 8 V the top cascode of a three-device stack held 2.88 V.
Fix: a fourth device in g1's pull-down and the pull-up's sink.

### Rail discharge at the trip
The discharge's upper device held 2.76 V when it turned on with the rail still at 3.8 V.
Cause: a strong bottom switch put the whole rail across the cascode.
Fix: a 6u/2u bottom device that limits the discharge to about 0.2 mA, so the cascode splits the rail.

### Stuck state at the hot corners
At -5 V with the rail held at 3.3 V, fast_hot still landed with P3 conducting below threshold, N2 near the rail and 4.2 V across a device; back-feed (pin held at 0 V, rail raised to 3.3 V) did the same at both hot corners. The weak pull of g3 toward the rail lost to the T3 clamp and leakage at 125 C.
Cause: the gate selectors need about a threshold of Vds to act, and a device that conducts keeps its Vds small.
Fix: MR, a 2u/1u PMOS from the rail to g3 gated from a tap of a rhigh divider between the rail and N1. It conducts whenever the rail is above N1, stuck or not, and is off in forward operation. The reverse rows then held at every corner, but back-feed from all nodes at 0 V failed at three corners with P2 and P3 both on: N1 followed the rail, so MR saw nothing and P1 alone held 3.29 V. A second device, MR2 from N2 to g2, gated from a tap between N2 and VPIN, turns P2 off whenever P1 blocks a reverse voltage. Back-feed is now 2.43 V or less at every corner.

### MR's gate lags the collapse
At slow_cold the release bench put 3.01 V between MR's gate and drain: the divider's 4 MOhm and about 0.1 pF of parasitics gave X a time constant of 100 ns against a 40 ns collapse of the rail, while g3 dipped.
Fix: the tap at 0.45 of the way from the rail to N1, and 0.55 and 0.45 pF of cmim across the two halves. The release bench is back to 2.60 V at slow_cold.

### The forward selector beats the hold after the boost
On the 1 ms power-up at slow_cold the rail stayed more than 200 mV short for 141 us after the pin reached 3.0 V. The boost closed the stack, but once it ended g3 rose again.
Cause: P3's forward gate selector (4u/1u) passed 4.7 uA from N2 to g3 with only a few hundred millivolts across P3, more than the three-unit hold (1.8 uA) could sink.
Fix: forward selector halves of 0.3u/10u on all three gates and four-unit holds; the reverse halves stay 4u/1u. The forward half only has to turn its device off when the control path lets go, which the pull-up and the gate clamps do fast.

### Pull-up gate sagging with the well selector
On the 1 ms power-up at tt, P1 stayed half on through the whole ramp (0.4 V across it at 10 mA) and the rail came within 200 mV of the pin only 96 us after 3.0 V.
Cause: with 0.1 to 0.6 V across P1 neither half of P1's well selector conducts, so WS1 sagged 0.3 V below VPIN. The pull-up's gate hangs from WS1 through 1 MOhm, so the 200u pull-up was half on and held g1 up against the hold sink. Without a boost (the slow ramp gives no edge on CON) nothing broke the balance.
Fix: 5 MOhm of rhigh from VPIN to WS1, which holds WS1 and the pull-up gate at VPIN while the selector is dead. Taking the pull-up gate's resistor straight from VPIN also worked, but under reverse supply it left the gate 70 mV lower and put 2.94 V on the pull-up's blocking diode at tt.

### Hold follower F2 at 3.04 V in the hot-plug
In the 0 to 8 V hot-plug in 10 us at slow_hot, F2 (the follower that holds g2) held 3.04 V from drain to source at the top of the edge; at tt it was 2.85 V, and 2.69 V stayed across it once the pin settled at 8 V.
Cause: while the stack is off, g1 sits at the pin and g2 at N1, a third of the pin lower, and nothing draws current through the blocking diode D1, so D1 takes nothing and F2 takes the whole third. During a fast edge g2 lags N1 through its weak forward selector, and that lag adds to it.
Fix: a second blocking diode in series with D1 (D1B, also 200u) and 2 MOhm of rhigh (RH2) from F2's drain to N1. About 1 uA then flows through the two diodes while the stack is off, so they take 1 to 2 V and F2 the rest. In the scratch run at slow_hot F2 fell to 2.68 V at the edge and 2.26 V settled. Two tries failed: bleeders from each follower's drain to the gate it holds (RH2 to g2, RH3 to g3) brought F2 to 2.64 V, but the current lifted g2 and g3 about 0.2 V above their channels through the weak forward selectors, and P3 then held 2.88 to 2.90 V from gate to drain in every 8 V run; one diode with a bleeder to N1 gave 2.91 V, since a wide diode drops only 0.17 V at 1 uA at 125 C. F3's chain stays as it was (2.60 V at most in the same run).

### Share after a trip outside 10% of thirds
The design review asks N1 and N2 to be within 10% of thirds 1 us after the trip in the step bench. With the weak forward selectors and the 1 nS shunt the bench printed share_error_pct 15.2% at tt and 12.1 to 21.4% over the corners; with the shunt gone and gear order 2 it printed 7.8% at tt and 11.4% at slow_hot, where N1 sat at 0.63 of the pin.
Cause: after the collapse F2 holds g2 at T2 less its own threshold (about 1 V with body effect), and with T2 at 0.77 of g1 that left P2 about 0.3 V of Vsg. At 125 C the 4.5 mm device leaks enough there to pull N1 toward N2, and the 0.3u/10u forward selector, which must stay weak so the holds win at turn-on, cannot slew P2's gate at the 0.3 V/us of the ramp.
Tried first: T3 at 0.45 of g1 instead of 0.40 brought N2 from 13% to 6% low at tt, but N1 stayed 16% low and the step's worst device rose from 2.75 to 2.85 V at fast_hot; reverted.
Fix: T2 at 0.80 of g1 (segments 400u, 800u, 800u, cmim rescaled to equal R times C). step share_error_pct is 3.8% at tt, 6.6% at slow_hot, 3.2% at slow_cold and 3.6% at fast_hot (schematic, signoff sim, 2026-12-23), now a project row. The sweep, step and hot plug stay at or below 2.81 V at every corner.

### Top cascode of g1's pull-down near the trip
With the shunt gone, the release bench put 2.879 V and the trip bench 2.852 V on M1C's gate-source at slow_cold, above the 2.85 V budget.
Cause: M1C's gate is K1, 0.8 of the pin, and with the switch on near the trip the boost takes its source down to a blocking-diode drop below the gate clamp. Its Vgs is then about Vc plus BD1's drop less 0.2 of the pin.
Tried first: K1 at 0.7 of the pin. M1C's on-state Vgs fell to 2.51 V, but in the off state at 8 V its source, a threshold with body effect below K1, sank, and its Vds reached 3.03 V in the sweep and 3.33 V in the hot plug at slow_hot; reverted.
Fix: BD1 40u instead of 10u, which drops less at the boost current. release is 2.840 V and trip 2.807 V at slow_cold (schematic, signoff sim, 2026-12-23).

### Overstress when the pin falls with the rail held
When the pin falls from the on state at the rate of a 10 us fall to -5 V while the rail is held at 3.3 V (reverse_fall_held, schematic, 2026-12-23), the stack opens under reverse current. Before the undervoltage release F2 held 4.02 V from gate to source at tt, with g2 pulled to the rail by MR2 while T2 followed g1 below VSS; with the release at 2.5 V that is gone, but M2C, the upper cascode of g2's pull-down, held 3.04 V at tt and 3.13 to 3.24 V at the other corners, with D2C near the rail and K2 near 0 V.
Cause: after the release P3 stays on for several microseconds, because only MR (a few uA) lifts g3 toward the rail. N2 sits at the rail, MR2 takes g2 there too, and the pin-referenced taps and clamps have already fallen with the pin.
Tried: MR 8u/1u instead of 2u/1u; M2C fell only from 3.24 to 3.17 V at fast_hot, so it was not kept. KE and KF, two diode-connected NMOS from D2C to K2, lift K2 when D2C is two thresholds above it; they are off in operation and leave the reverse rows as they were (2.853 V at slow_hot). M2C is then no longer the worst device. CPR, the bleeder of the pull-up gate's clamp, at 1 MOhm instead of 2 MOhm moved CPA only from 3.065 to 3.052 V at slow_cold, and C1A, g1's clamp, stayed at 2.97 V at slow_hot; not kept.
Not fixed: CPA, the clamp of the pull-up gate, holds 3.07 V at slow_cold and 2.97 V at slow_hot, and C1A and MPC 2.87 V at tt and fast_hot, because PG and C1 lag the falling pin while N1 is held up. Turning P3 off as fast as P1 is the next step. It stays in signoff/pending as reverse_fall_held_stress.

## Control path

### Devices outside the model range
The bias start-up pull-up (three PMOS of L = 60 um), the ready detector (L = 100 um) and the strap pull-ups (L = 20 um) were longer than the 10 um the kit's models cover; several devices were wider than 10 um per finger. In the whole circuit the node between the long start-up devices went to -2.9 V and ngspice stopped.
Fix: every device is now within W 0.3 to 10 um per finger and L up to 10 um. The start-up pull-up is a PMOS diode and two VBN-gated PMOS of 0.3u/10u; the ready detector's source is gated by VBP.

### Start-up device that never turned on at slow_cold
The usual start-up device from VBP to VBN had its source on VBN, and body effect left it off; the core started on its own 1.5 us after VCTL reached 1.9 V.
Fix: the start-up node pulls VBP to VSS.

### Bias core held near zero by leakage
With 1 nS from every node to VSS (the simulator's rshunt) the first start-up, a weak pull-up that acts only while VBN is near 0, let the core settle at a few nanoamps: enough to turn the pull-up off, far too little to run the control path.
Cause: the start-up judged the core by VBN's voltage, and a leaking core has a VBN close to its running value.
Fix: a start-up that compares currents. Copies of the core's NMOS read its current against a mirror of the PMOS side, and an injection device pulls VBP down until the core carries 0.4 to 0.75 of its settled current; two long devices on VCTL limit the injection to 4 uA so the core's devices stay in saturation.

### Start-up capacitor too large
A 40 fF capacitor from VCTL to the start-up node, meant to speed the start on a fast ramp, pushed the node below VSS on a fast fall of VCTL and lifted it into injection on a fast rise, overshooting the core by 1.5 uA.
Fix: about 7 fF.

### Comparator second stage loading the first
A second-stage PMOS of twice the mirror put 80 fF on the first stage and gave 150 to 490 ns of delay.
Fix: a 1u/0.45u second stage; delay 108 ns or less over the corners.

### Boost one-shot crowbar on VCTL
The boost one-shot fed a slow ramp into a 1u/1u inverter. Its crowbar current moved VCTL, which moved the threshold, and ngspice stopped with "timestep too small".
Fix: a 0.3u/10u inverter, under 1 uA while the ramp crosses it, and decoupling on VCTL.

### FLAG charged from VCTL
At the trip the FLAG buffer charged its 1 pF load from VCTL. VCTL fell from 2.11 V to 1.47 V, the comparator lost its supply, and the control path oscillated every 0.25 us (seen with TRIM1 tied low).
Cause: VCTL is fed through 100 kOhm, which cannot replace 2 pC quickly.
Fix: a FLAG output stage limited to a few uA (0.5u/4u and 0.3u/4u) and 5 pF of cmim on VCTL. The trip is now read at the comparator output, since FLAG's edge is slow on purpose.

### VCTL outside its budget at the crossings
clamp_vctl puts VCTL at 1.72 V with the pin at 3.0 V at ff and 125 C (the fast_hot_3v0 crossing, and fast_hot too, though its own supply is 3.6 V), at 1.78 V at ff and 27 C with wcs resistors (ff_wcs), and at 2.88 V with the pin at 8 V at ss and 27 C with bcs resistors (ss_bcs), against 1.8 to 2.8 V (schematic, doc/crossings.md, runs of 2026-12-23).
Cause: the clamp's rhigh and its diode stack spread apart. Fast diodes run low at 3.0 V, hot ones most of all, and a wcs rhigh (1700 instead of 1360 ohm/sq) feeds them less current; a bcs rhigh (1020 ohm/sq) feeds slow diodes about a third more current at 8 V.
Not fixed: at those crossings the bias, the comparator and the gate driver still meet their own figures (doc/crossings.md).

### Pull-up sink cascode at 3.03 V without the shunt
stress_sweep at slow_cold gave 3.031 V on XMPC, the top cascode of the pull-up's gate sink, with the pin near 3.92 V; release gave 2.976 V on the same device.
Cause: XMPC's gate sat on K1, 0.8 of the pin, while its source follows PG, about 2 V below the pin. The shunt had pulled W1 down and hidden it.
Fix: XMPC's gate on K2 (0.6 of the pin), like the cascode below it; PG never rises far enough above its sink for two cascodes on one tap to matter.

### Clamp well tied to VCTL lifted VCTL
Tying ctl_clamp's second diode (XM2) into the control well on VCTL, so that no well was left without its diode, took VCTL to 3.07 V at 8 V at slow_cold, and the control devices across VCTL (the strap pull-ups, the FLAG output) with it.
Cause: body effect. XM2's source sits a diode below VCTL.
Fix: XM2 keeps a well of its own, brought out as port NW2, and the top level gives that well its ddnwpsub.

### Ready read from leakage and start-up
The ready detector's pull-up was gated from VBP, so with the bias off NR was set by leakage: in the hot plug at slow_cold CON passed 0.8 V with the pin at 1.68 V and VBN at 8 mV, and on the 1 ms ramp CON toggled between 0 and VCTL for pins of 0.87 to 1.35 V.
Fix: 4 MOhm of rhigh from VCTL to the ready node, a quarter of the two-unit sink once the bias runs, and nothing else acting on it while the bias is off. powerup_slow and hotplug now count CON's transitions before the source reaches 3.0 V, a project row that allows one.

### Gates driven below VSS in a power-down
With the switch left on while the pin fell from 3.0 V to 0 V in 10 us, the pull-downs kept each gate a clamp voltage below its channel: g1 reached -1.28 V, g2 -0.81 V and g3 -0.44 V at slow_cold, although the wells, now resting at their sources, stayed at 0 V.
Cause: the bias and the comparator run on VCTL down to a pin of about 1 V, so nothing released CON.
Tried: an NMOS gated from the trip divider's tap in series with the ready sink. Its threshold spread from 1.45 to 2.2 V of pin over corners and lagged a 10 us fall, g1 still reached -1.15 V at tt, and with the ready node crossing a logic threshold slowly the crowbar current of the gates sagged VCTL by 0.2 V through its 100 kOhm feed, so CON chattered up to 16 times on the 1 ms ramp.
Fix: a second instance of the comparator compares REFUV, 0.653 of VREF from 10 MOhm of rhigh, with the trip tap, so the switch is released below a pin of 2.5 V; SU shorts part of REFUV's divider while the pin is above that level, 100 mV of hysteresis. The comparator compares REFUV against TAP so that its output, UVLOW, is high below the level and also while VCTL is too low to run it (taken the other way round, it read ready at VCTL 1 V at slow_cold). The ready node feeds a current-starved Schmitt trigger, and UVLOW acts on the ready node through a 0.3u/4u pull-up rather than on NR directly: its glitches of tens of ns, kickback as CON switches, then move the node by under 0.2 V. In powerdown g1 stays above -0.04 V and g2 above -0.23 V at every corner; g3 dips to -0.94 V at slow_cold for about 100 ns while the rail collapses, on the n+ junctions of F3 and RD3 (schematic, signoff sim, 2026-12-23). CON makes one transition on the 1 ms ramp at every corner.
### CON raised with the bias off when the pin returns from -5 V
When the pin came back from -5 V to 3.0 V in 10 us (reverse_recovery, slow_cold, 2026-12-23), CON rose to VCTL for about 0.5 us with the pin near 1.8 V and VBN still at -0.05 V, and fell again before the bias started. In the supply sequence at slow_cold the same edge stopped ngspice at 258.96 us ("Timestep too small"), with NR, the ready node, rising at 24 V/us.
Cause: VCTL rises at about 1 V/us from -0.77 V there. NA followed it through RU's 4 MOhm alone and lagged by 0.4 V, and below about 1.4 V of VCTL the Schmitt's 0.3u/10u devices cannot drive NAB at all, so NAB rode up with VCTL on its junction capacitance and NR read ready.
Fix: CNA, 0.49 pF of cap_cmim from VCTL to NA, carries NA up with VCTL (lag 0.1 V), and SNX, a 1u/1u NMOS from NAB to VSS gated by NA, pulls NAB down as soon as NA is a threshold above VSS, so NR holds CON off until the bias runs. With the bias running NA sits near VSS and SNX is off. CON now stays below 0.08 V through the return at slow_cold (reverse_recovery, signoff sim 2026-12-23). Tried first: CNA alone kept the pulse (NAB still rode up); CNA with 5 MOhm of rhigh from NAB to VSS removed it, but the Schmitt's 0.3u/10u pull-up then lost to the resistor at fast_hot, the switch never closed (drop 5.7 V) and CON toggled 29 times on the 1 ms ramp at slow_hot (signoff run, 2026-12-23).

### VCTL past its headroom at an 8 V pin, slow and cold with fast passives
With the pin at 8 V at ss, -40 C and bcs passives, a crossing that no run covered, ctl_clamp held VCTL at 2.879 V (clamp_vctl, signoff sim on the crossings configuration, 2026-12-23), above the 2.85 V that keeps a control device with an input at a rail 0.15 V under 3.0 V.
Cause: the feed is a resistor, so its current grows about fourfold from a 3.0 V to an 8 V pin, and at the top end the 20 um PMOS diodes run in strong inversion, where their overdrive grows with the square root of the current. Slow cold devices and a low-resistance feed add the largest threshold to the largest current.
Tried, as clamp_vctl at the three crossings that bound VCTL (8 V at ss, -40 C, bcs; 3.0 V at ff, 125 C, bcs; 3.0 V at ff, 27 C, wcs): the NMOS diode at twice its width gave 2.825 and 1.607 V; both PMOS diodes at 1.5 and 2 times their width took the 3.0 V end to 1.589 and 1.555 V, under the 1.6 V the blocks are shown to run on; at 1.25 times, 2.827 and 1.612 V.
Fix: both PMOS diodes at 24 um (1.2 times): 2.836 V at the top crossing and 1.616 V at the bottom one (make crossings, 2026-12-23). The budget in scripts/crossings.tcl is now the headroom of the blocks it feeds, 1.6 to 2.85 V, and every block meets its own figures at every crossing.

### The undervoltage comparator's tail starved at slow_cold
The undervoltage comparator compared REFUV, 0.653 of VREF, with the trip tap, so both its inputs sat near 0.75 V where it switches, and at slow_cold its tail node was left at 52 mV, near what the tail sink needs to stay saturated.
Cause: the trip tap is 0.314 of the pin, so at a 2.4 V pin it is 0.75 V, and the input pair's gate-source voltage at slow_cold takes nearly all of it.
Fix: the divider's top segment RT is cut in two at UVTAP, 0.44 of the pin at the mid code, and REFUV is 0.917 of VREF (0.880 while SU shorts RU3), so the comparator switches with its inputs near 1.06 V. Its tail keeps 267 mV at slow_cold and 333 mV at tt (undervoltage, signoff sim 2026-12-23). The trip tap and its ratio are unchanged: RT's two parts add up to its old length.

### Clamp well forward-biased under reverse supply
At -5 V NW2, M2's own well, sat 0.30 V below VSS at tt: M1's leakage to VCTL beat its well junction, which then conducted. In a fall of the pin it crept across ngspice's 0.255 V stopping point.
Fix: 5 MOhm of rhigh from NW2 to VSS. NW2 now sits 0.04 to 0.17 V below VSS at -5 V over the corners (reverse, schematic, 2026-12-23); in operation the bleeder takes 0.3 uA past M2 and M3, and function, trip, powerup_fast and stress_sweep give the same figures as before.

## Benches

### Benches fixed at 3.3 V
The first benches ran the pin at 3.3 V at every corner, so a corner's supply (3.0 V at the slow corners, 3.6 V at fast_hot) never reached the circuit, and signoff refused the rows.
Fix: every bench that powers the switch from its supply now takes the corner's vdd: the power-up ramps end at vdd, the step and the sweep start from it, and the trip and trim ramps start from it. Power-up times count from the source reaching 3.0 V, since the pin lags the source by 10 mV at 10 mA and at a 3.0 V corner never reaches 3.0 V itself. The reverse and back-feed benches hold fixed voltages at every corner by definition; their rows say so, and the locked reverse rows, which cannot carry that reason, stand in signoff/pending.

### Reverse bench singular below 0 V
With the global shunt gone, the DC walk of the pin from 0 to -5 V stopped at the first step below 0 V at tt, slow_cold and fast_hot (rail held at 3.3 V), after gmin stepping, source stepping and the transient operating point failed; an operating point taken at -5 V from scratch also failed at tt and slow_cold.
Cause: once VCTL falls below VSS every device of the control path is off, so the nodes of the gate driver, comparator, divider straps and bias see only leakage, 1e-20 A or less at slow_cold. The DC matrix is singular there in double precision: dynamic gmin stepping converged down to 1 pS on every node and failed at the last step without it, a 1 pS shunt let the walk through and 0.1 pS did not, and a 1 pS probe on the control nodes or the pass stack's pull-down nodes alone was not enough. xdut.xbias.tap1 and xdut.xstack.kd, which the singular-matrix warnings name, lie on rppd and rhigh strings and have a DC path; the warnings come from the divergence. Leaks in the control blocks would need resistors of a teraohm, far beyond the kit's.
Fix: the reverse bench starts from an operating point at -5 V that holds the control path's nodes at 0 V, the charge they had unpowered, solves every node of the pass stack, and then lets the held nodes go for 20 us. Where a DC walk converges (slow_hot, fast_hot, and tt with the rail at 0 V) the currents agree to four digits and vmax to 0.1 mV at slow_hot. Holding the pull-down stacks' nodes as well gave 2.95 V on BD1 at the first instant, an artefact of D1C held at 0 V; they are left free. All four corners run (reverse, schematic, 2026-12-23): 0.129 to 0.306 mA with the rail at 0 V, 0.159 to 0.381 mA with it at 3.3 V, vmax 2.836 to 2.854 V.

### The start-up bench judged on stale loads
benches/startup.sp built the bias on a copy of the loads the control path had when it was written: 54 unit gates on VBN where the netlists hold 62, 5 units drawn from VCTL where the path takes about 10, and 6 unit PMOS gates on VBP where the netlist has a quarter of one. The locked row bias_startup was judged on that copy.
Fix: the bench runs the whole top level, every block and the drawn stack, from all nodes at 0 V on the 10 us and the 1 ms ramp, and reads the unit current as the drain current of the bias block's own diode XM1 from the device, so no probe sits in the circuit. The 1 ms ramp takes steps of at most 50 ns, as powerup_slow does.

### Run folders fill a small disk
The CI run of the ramp benches stopped after 372 s with "No space left on device" inside signoff run.
Cause: each bench with the vmax post step wrote every vector of the run to vmax.raw, and 1351 of its 1791 vectors were the PSP models' internal nodes (reverse_plug, 9.3 MB for 30 us). The long ramp benches and their mismatch samples multiplied that.
Fix: those benches save with `save nointernals`, which keeps every node and source current and drops the models' internal nodes: 440 vectors, 2.3 MB for reverse_plug, with vmax_v and vgb_max_v unchanged (2.4472 and 4.5245 V at tt). scripts/vmax.tcl stops with an error if a terminal node it needs is missing from the raw file.

## Layout

### Weak selector halves too narrow to draw
The forward halves of the gate selectors (G1A, G2A, G3A) were 0.3u/10u. The kit's Magic generator drew them with Metal1 and Metal2 spacing errors and a pSD enclosure error at the gate (signoff run --only drc on a test cell, 2026-12-23).
Fix: 1u/33u, the same W/L of 0.03, so the same weak current; the gate grows by 30 um2, small against the gate node's picofarads.

### The kit generator's own gate and drain vias
With its own Metal2 over the gate contacts (conn_gates) and over the S/D stripes, the generator left 0.08 to 0.10 um of Metal2 between them on every device (M2.b). A gate contact at one end only left the other end of each finger short of pSD (pSD.i, 1440 errors, and pSD.j on the NMOS).
Fix: gate contacts at both ends joined on Metal1, and every Metal2 shape drawn by layout/pass_stack.tcl: drains joined in the lower half and sources in the upper half of the fingers, the gate taken from the upper contact row with a via of the row's own 0.21 um height, the body from the ring's side below the first drain pad.

### Small pads under the minimum area
Via stacks of 0.3 um left Metal2, Metal3 and single-tap Metal4 spines under the 0.144 um2 minimum (M2.d, M3.d, M4.d), and the TopVia1 above each MIM had only 0.1 um of TopMetal1 around it (TV1.d, 0.42 um).
Fix: 0.4 um pads on the middle layers, spines at least 1 um long, TopMetal1 1.35 um around each TopVia1 stack. The drawn stack has no DRC error in the kit's KLayout deck (signoff run signoff/pass_stack.toml --only drc, 2026-12-23).

### Serpentine resistors and the missing implant markers
A snake rhigh from the generator came back from its GDS as one resistor with both ends on one net and a negative width: the GDS's resistor marker covers the bends, and the extraction reads it as one sheet. Magic also writes no EXTBlock (111/0) over rppd and rhigh and no nSD (7/0) over rhigh, so the extraction saw no resistor at all.
Fix: every long resistor is a row of straight bars of equal length joined in series by Metal2 (LVS merges series segments), and layout/pass_stack.tcl appends EXTBlock and nSD rectangles, the poly grown by 0.18 um, to the GDS it writes. LVS matches 120 devices and 12 ports.

### Grading capacitors above the generator's largest MIM
CT1 was one 39.2 um square and CT2 and CT3 27.7 um squares; the generator draws MIM squares up to 30 um, and unequal sizes cannot share a common centroid.
Fix: eight equal 19.6 um units (CT1 four, CT2 and CT3 two each, the same total area) in one row, D CT1 CT2 CT3 CT1 CT1 CT3 CT2 CT1 D, with a dummy at each end.

### Extracted fingers and chains slow every bench
Magic extracts each of the 1490 MOS fingers and each of the 254 resistor bars as its own instance. powerup_slow at slow_cold took 16 s on the schematic and 52 s on the raw extraction with only the fingers merged; drop at slow_hot 260 s (signoff sim, 2026-12-23).
Fix: scripts/merge_fingers.tcl merges parallel fingers into one instance (69 MOS) and series bars into one resistor (34), moving a bar's parasitic capacitance to its nearer end; 235 capacitors of 0.09 pF between points of one chain drop out of 11.65 pF. powerup_slow at slow_cold then takes 38 s and drop at slow_hot 186 s. scripts/reduce_caps.tcl then joins the 3572 parasitic capacitors per pair of nets and moves coupling under 0.1 fF to VSS at both ends (973 left, every net's total kept): drop at slow_hot takes 21 s, and the 80 runs of twenty benches at four corners 6 min 42 s on 8 cores. With 1 fF as the threshold, powerup_slow at slow_cold stopped at the undervoltage edge (837.5 us, "trouble with xwell2 douter"); with 0.1 fF and 3 fF it ran through, so that edge stays close to the Newton divergence of "Timestep failures at fast logic edges". The four units of each pass device merge as well: they are parallel, and the kit's mismatch scales with the total gate area, so one instance of 4480 um draws the same spread as four of 1120 um.

### Transient sharing on the extracted stack
On the first extracted stack step's share error was 12.4% at slow_hot, 12.3% at slow_cold and 10.8% at tt, against 6.6% on the schematic and the 10% row (signoff sim step, 2026-12-23).
Cause: the wiring put 0.38 pF on T2 and 0.46 pF on T3, whose grading capacitors are 1.2 pF, and about 1.1 pF on each gate. The compensated gate-bias string then divides G1 below 0.80 and 0.40 while the rail collapses, and the holds keep G2 and G3 low, so N1 and N2 sit low. With the capacitors on T2 and T3 taken out of a scratch copy of the netlist the error fell to 6.6%; with those on the gates taken out it rose to 13.5%.
Tried:
1. Shorter taps: nets on one channel lose their spine, T2 and T3 take the innermost spines, and F2, F3 and Q3 move beside the string. T2 and T3 fell to about 0.10 pF each to VSS; the error to 9.8% at slow_hot, 9.4% at slow_cold, 8.0% at tt, 5.1% at fast_hot.
2. A fifth CT1 unit: equal RC along the string with a capacitance C(T2) from T2 to ground needs CT1 = 2 CT2 + 4 C(T2), about 0.4 pF more than four units. The error is 6.8% at slow_hot, 5.7% at slow_cold, 5.1% at tt, 3.7% at fast_hot, and 6.4 to 7.5% over 10 mismatch samples at slow_hot (signoff sim, 2026-12-23). Kept.

### A block bench stops at the undervoltage edge
clamp_vctl stopped at tt at 7.51 us of its 10 us power-up, "trouble with xwellclamp doutcapcorner", with the pin at 2.48 V, where the undervoltage comparator's first stage swings and UVLOW falls (signoff sim, 2026-12-23; the whole circuit passes that edge). It is the Newton divergence across a nanosecond logic edge of "Timestep failures at fast logic edges"; the well diode is a bystander.
Fix: the bench takes at most 10 ns steps, like divider_ratio; it runs at the four corners in 13 s.

### The schematic run of powerup_slow stalls with the drawn well diodes
With the well diodes sized from the drawn wells (W1 717.6 x 8.9 um, the same area as 6409 um2 but 3.6 times the perimeter of the old 100 um square), powerup_slow at slow_cold on the schematic stopped at 837.7 us, "trouble with xdut.xwell1 douter"; the same bench on the extracted stack ran through (signoff sim, 2026-12-23).
Not analysed further: every bench now simulates the extracted stack, and the schematic run serves only for timing, taken from the last commit before the layout (16 s).

## Model and plots

### A fault that stops the trip bench is no catch
The first planted fault for the model drew the divider's top segment RT 3% long, so that the trip moved to about 3.93 V and the model's rise_v left 3.72 to 3.92 V. At fast_hot the model caught it (3.934 V), but at slow_cold the circuit's trip passed the trip bench's 3.95 V ramp, its measures found no crossing and the model command exited with an error (signoff sim model on a patched copy, 2026-12-23), which a fault check does not count as caught.
Fix: the planted slip is RA, the segment TRIM0 shorts, drawn 20 um instead of 8.86 um. The mid-code trip stays inside the ramp, the model takes the wrong TRIM0 ratio from the divider run, and the self-checking bench counts 2 failures.

### Inertial delays and the linter
The first model gave the switch and FLAG rise and fall delays with `assign #(rise, fall)` and initialised its state where it was declared; Verilator's -Wall refused both (rise and fall delays unsupported, procedural assignment to a declaration with an initial value). A version with non-blocking delayed assignments instead turned the switch on at 8 V when a turn-on scheduled at the undervoltage release landed after the trip's cut.
Fix: each output is the AND of two inertial copies of its wanted state, one delayed by the turn-on time and one by the turn-off time, and every unknown maps to off, so the outputs read 0 until the first delay has passed.

### The model stays dead when started with the pin up
Started with the pin at 3.3 V or 8 V at time 0, the model gave no rail and no FLAG, and never tripped on a ramp from 3.3 to 8 V: 1514 failed checks of the start test at tt (model_start, signoff sim 2026-12-24), until the pin fell below the undervoltage release.
Cause: `cmp` started unknown, and the comparator block changed it only through `!cmp && ...` and `cmp && ...`, both unknown while `cmp` was; only the release cleared it. The block also ran only on an input's change, so a pin set by its declaration never woke it. The reset test held the pin at 0 V, where the release clears `cmp` at once, and watched only the outputs, which the `===` comparisons keep known.
Fix: the block runs once at time 0 and then at each input change, and a comparator that is not high, low or unknown, takes the rising threshold, the state a ramp from 0 V leaves. The start test passes (0 failures, trip 3.8217 V against the circuit's 3.8199 V at tt, signoff sim 2026-12-24); the self-checking, reset and trip benches print the same lines as before with the same parameters.

### ImageMagick's policy and SVG
ImageMagick's SVG reader drew text but dropped paths and polylines and the stroke colours, and its security policy refuses `-draw @file`.
Fix: scripts/plots.tcl writes each plot as ImageMagick's own vector format (MVG) and converts it as `mvg:FILE`.

## Simulation

### ngspice 45 and the kit's well diode
Any transient that forward-biases a well by more than 0.255 V stops with "timestep too small" at that well.
Cause: ngspice 45's level 1 diode integrates sidewall charge above fcs times php with the bottom junction's F1 instead of the sidewall's, so a card with sidewall capacitance and no bottom capacitance has a charge step there, about 1.7 fC for the kit's doutcapcorner. The truncation-error test rejects every step across it, however short, so the step shrinks until the run stops. Under reverse supply the wells W1 and W2, VCTL and NW2 all cross it.
Tried on the 0 to -5 V plug in 10 us at tt (schematic, 2026-12-23):
1. The project's options (gear 2, trtol=1): stops at 1.99 us, VCTL at -0.255 V, pin at -0.50 V.
2. method=trap maxord=2: stops at 2.005 us, W1 at -0.255 V.
3. gear 2 with trtol=50: stops at 2.005 us, W1 at -0.255 V.
4. A 100 us ramp, project options: stops at 6.8 us, VCTL at -0.255 V, pin at -0.29 V; the rate does not matter.
5. trap with trtol=50: passes VCTL, W1 and W2, then stops at 10.98 us with NW2 creeping to -0.255 V. With NW2's bleeder (Control path) the plug ran through at tt and slow_cold (vmax 2.50 and 2.45 V, 0.185 and 0.129 mA at the end), but stopped at W2 at 2.2 us at slow_hot and fast_hot, and the fall from the on state stopped at W2 or NW2 at tt, slow_hot and fast_hot. A 5 ns step cap instead of 10 ns turned a pass at tt into a stop.
6. Recovery from -5 V to the supply, trap with trtol=50: the fall passed, then the rise crawled from 43 us (pin at -2.5 V, W1 at -0.30 V rising) and had not ended after 30 minutes; with xmu=0.2, or gear 2 at trtol=50, the fall already stopped at W1.
Fix: spice/well_junction_ngspice45.spice, a stand-in for the junction that carries each sidewall capacitance on an element's bottom parameters (cj, vj, m and fc from cjsw, php, mjsw and fcs, with pj 0), where ngspice 45's charge is continuous. The corner element takes its own saturation current of 1e-25 A, and the area element's sidewall charge rides on the edge element, whose area is the perimeter, so the stand-in keeps the kit's four junctions and with them ngspice's gmin across each (at -5 V a fifth element's gmin would add 5 pA against about 20 pA). Every well junction of the top level is a well_junction: the product file wraps the kit's ddnwpsub unchanged, and only the benches that take the pin below VSS include the stand-in. The well_junction bench shows the two equal within 0.035% in DC current from -5 to +0.7 V and within 0.001% in capacitance from -5 to +0.1 V at -40, 27 and 125 C, and the kit's 1.2 to 2.5 fC charge step as a current spike on a driven ramp (signoff sim, 2026-12-23). With it the plug, the loaded fall, the recovery and the supply sequence run at every corner. The kit's ramp in that bench stops at the area element's transition under the project's options, so it runs into forward bias only past the corner element's transition, with chgtol at 1 pC for that one analysis. The reverse ramps stay listed in signoff/pending as reverse_ramp, with a 'tool:' reason, until they run on the kit's element.

### Timestep stops in powerup_slow at slow_cold
With CNA in the ready detector, powerup_slow at slow_cold stopped at 838.2 us with the pin at 2.51 V, where the boost one-shot's DLYB falls and BOOST ends within nanoseconds; with the resistor tried on NAB it stopped at 833.3 us, where NAB rises through the NR inverter and CON, PUON and DISON switch. Both are the Newton divergence of "Timestep failures at fast logic edges": the bench took steps of up to 200 ns, and a step of 45 to 120 ns landed on the edge. With at most 100 ns it still stopped at the boost's end; with at most 50 ns it runs (83 s at slow_cold instead of 27 s).
Fix: powerup_slow takes steps of at most 50 ns. No tolerance is changed.
With CNB on NAB (below) the 1 ms ramp of powerup_slow and of startup stopped at 833.41 us at slow_cold in the CI run of commit 20dd2d4, where the slowed NAB crossed the NR inverter's threshold and NR began to fall; at most 40, 30 and 20 ns all ran to the end with the same figures (65, 81 and 125 s on the run folder). Both now take at most 40 ns.

### Timestep stops at the ready detector's flip at slow_cold
With ctl_clamp's wider diodes and the undervoltage comparator on UVTAP, runs at slow_cold stopped on the first power-up ("Timestep too small", trouble named on W1's junction): supply_sequence at 9.38 us (pin at 2.81 V) with steps of up to 20 ns, reverse_ramp_loaded at 8.24 us with up to 50 ns, and in the CI run of commit 35f6e5e mismatch sample 3 of trip and stress_sweep at 9.51 us (up to 50 ns) and sample 1 of release at 6.16 us (up to 20 ns). In each, NA of the ready detector was falling through SNX's threshold and NAB rising at 6 to 7 V/us through the Schmitt's flip, with NR about to fall and close the switch; `set ngdebug` showed the Newton iterate turning to NaN at vpin, the divergence of "Timestep failures at fast logic edges".
Tried, on the run folders with ngspice (2026-12-23): supply_sequence at up to 15 ns passed that edge and stopped at 261 us on the return from -5 V, at up to 10 ns it ran through (73 s at slow_cold instead of about 40 s); reverse_ramp_loaded stopped at 40 ns and ran at 30 and 20 ns; KLU instead of Sparse 1.3 gave the same figures 5% faster. Step caps alone would have put CI's CPU time well past its budget: supply_sequence at 10 ns took 23 of the run's 92 minutes of simulation. A smaller SNX (0.3u/4u) moved the stop to 8.21 us; without SNX the trip sample ran through, but SNX holds CON off on the return from -5 V.
Fix: CNB, 74 fF of cap_cmim from NAB to VSS, slows the Schmitt's regeneration at NAB to tens of nanoseconds, so the step control follows the flip. With it the trip and stress_sweep sample 3, the release sample 1, supply_sequence at 20 ns and reverse_ramp_loaded at 50 ns all run to their ends at slow_cold, with reverse_recovery's rail back in 2.69 us. No step cap or tolerance is changed for it. CNB also moved the held-rail fall, a row already missed and listed in signoff/pending: 3.029 V instead of 3.014 V at slow_cold and 3.040 V instead of 2.947 V at slow_hot, on P1 (CI run of commit c4f9bf4); hot plug at fast_hot no longer closes the switch briefly (rail peak 0.081 V instead of 1.64 V, the same at 10 and 20 ns steps).

### CPU time of the whole run past its budget
The CI run of commit 35f6e5e took 15 min 38 s of wall time on 8 cores and 103.5 min of CPU time (user 101.8, system 1.7), over the 90 minutes that a 2-core machine can afford within CI's 120. Summed from the run folders' times, supply_sequence took 23 minutes of it at 10 ns steps, the 44 trip runs 12, step 7, release 6 and stress_sweep 5.
Fix: with CNB (above) supply_sequence runs at 20 ns again. Each bench's cap was then set to the longest that ran every one of its rows' corners and samples with unchanged figures (signoff sim of each bench with all its rows, 2026-12-23): hotplug and powerdown from 10 to 20 ns, step, release and trim from 20 to 30 ns (trim shifts 34.33 to 37.41, -78.12 to -74.48 and -43.04 to -42.30 mV, as before). trip and stress_sweep stopped at 40 and 50 ns at the undervoltage comparator's edge in samples 1 and 4 at slow_cold, and at 30 ns they ran, but took 22 and 33 s a run in the CI run of commit 20dd2d4 instead of 16 and 21; they keep 50 ns and instead carry a breakpoint every 100 ns on their power-up ramp from 6 to 10 us, the same straight ramp, so ngspice takes short steps through the undervoltage and ready edges alone, with the figures of the 30 ns runs (trip_rise 3.798 to 3.847 V and hysteresis 70.9 to 80.8 mV under mismatch, stress_sweep 2.730 V). function holds each phase 25 us instead of 40 to 50 us, still 20 us after each edge, where the rail is back within about 3 us. Tried and kept at their caps: step_noload at 20 ns stopped at 41.76 us at slow_cold, at the trip in its step; function at 30 ns stopped at 64.3 us at slow_cold; reverse_fall_held at 20 ns printed 3.039 V at slow_hot where 10 ns steps give 2.947 V, and dip's rail time at slow_cold moved from 3.19 to 3.47 us, so both keep 10 ns.
Result: the CI run of commit c4f9bf4 passed in 16 min 25 s of wall time and 108.5 min of CPU time (user 107.0, system 1.5), still over the budget. Its runs took 95.6 min summed from their folders' times, against 84.9 min for the same benches in the run of commit 20dd2d4, which did more work (trip and stress_sweep at 30 ns); the same runs took 15 to 25% longer from one run to the next on this machine, so its CPU time is not repeatable to better than that: the CI run of commit 9f0bcdd, the same circuit and benches, took 14 min 60 s and 100.6 min of CPU time (user 99.2, system 1.4). The CI run of commit 455bd98, with the same circuit and bench decks and the model's start test added, took 12 min 10 s and 80.2 min of CPU time (user 79.0, system 1.2), under the budget, but within the spread seen between runs, so the budget holds with less than that spread in hand. The largest shares now are trip (44 runs, 15 min), supply_sequence (15 min), step, stress_sweep, startup, release and powerup_slow (5 to 7 min each). Not tried yet: breakpoint windows at each edge of supply_sequence in place of its 20 ns cap, and one run for the 1 ms ramp that both startup and powerup_slow simulate.

### Minimum-size antenna diodes crawl
The kit's 0.78 um dantenna on a string tap made the whole circuit take picosecond steps near 0.1 V of pin voltage.
Fix: diode-connected sg13_hv NMOS between adjacent taps clamp the cascode taps under reverse supply.

### Timestep failures at fast logic edges
With gear order 2 or trap, and no global shunt, ngspice 45 stopped with "timestep too small" at fast logic edges: CON falling at 4.73 us and rising at 6.0 us of the 10 us power-up in function at tt, the comparator and CON at the trip (63.28 us), the end of the boost one-shot, and the undervoltage comparator's edge on the 1 ms ramp. The well diodes named in "trouble with" are not the cause: with them removed the stall stays at the same edge and names the node vpin.
Cause: `set ngdebug` shows the solution turning to NaN inside the Newton iteration. A step of 10 to 200 ns lands on an edge that takes a nanosecond, the iteration diverges, and a kit model evaluated at the wild iterate overflows: alone, ddnwpsub returns 6e13 A at 300 V of reverse bias and 2.8e89 A at 1 kV, and PSP returns NaN near 1e5 V of junction forward bias, while rhigh, rppd and PSP otherwise stay finite up to 3 kV. Every shorter retry then starts from the NaN, so the step falls to 2.5e-20 s. Slowing one edge (a weak CON inverter, a 100 ns comparator edge in a scratch deck) only moved the stall to the next edge, and a 20 ns maximum step took the 1 ms ramp through at nine times the run time (106 s instead of 12 s).
Earlier fix, wrong: backward Euler and 1 nS from every node to VSS. The shunt moved floating wells by tenths of a volt and hid up to 0.4 V of device stress.
Fix: step control that follows each edge as it approaches: trtol=1 in place of ngspice's 7, with gear order 2 and reltol 1e-4, in the configuration's options for every bench. This tightens the truncation-error control; no tolerance is loosened. One stall remained with it, on the 1 ms ramp at slow_cold where the ready detector chattered, and went with the chatter (see "Gates driven below VSS in a power-down"). divider_ratio, a block bench that steps VREF by 0.6 V in 1 us, still stopped at that comparator edge at slow_cold and at the ss_bcs crossing; its own tran lines now take at most 10 ns steps, which it can afford in 20 s.
