Design review
=============

The plan was reviewed before design work, and a second set of cases was worked through it afterwards. Each fault below names the failing case, its severity, the fix now in the circuit (or why there is none), and the bench that shows it. Figures in the first two tables are from the schematic, from ``signoff run`` in ``.ci/run`` on commit b9a54d8 (2026-12-23), the run the README's table lists, worst over the four corners unless a corner is given.

Faults found in the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 22 10 34 34

   * - Failing case
     - Severity
     - Fix in the circuit
     - Bench and figure seen
   * - After a trip nothing turns P2 and P3 off, so N1 and N2 follow the collapsing rail and P1 takes the whole pin (7.56 V in a scratch run without holds).
     - Destroys P1
     - Hold string from g1 (taps at 0.80 and 0.40 of g1, compensated by cmim), an NMOS follower on each tap holding g2 and g3, fed from g1 and g2 through PMOS blocking diodes.
     - ``step``: ``vmax_v`` 2.73 V (fast_hot), ``rail_peak_v`` 3.84 V (slow_cold); ``share_error_pct`` 6.6% (slow_hot), within the plan's 10% mark at every corner since G2's hold tap moved to 0.80 of g1.
   * - At the release the gate selectors hold the switch open against a weak pull-down.
     - Switch latches open
     - Forward half of each gate selector weak (0.3u/10u), reverse half strong (4u/1u); a ten-unit boost for about 5 us after CON rises, on top of a four-unit hold.
     - ``function`` ok at every corner; ``release``: ``rail_ok_us`` 2.94 us (slow_cold); ``powerup_fast`` and ``powerup_slow``: 0 us at every corner.
   * - Junction current at -5 V lifts N1 and pushes P1 past the limit.
     - Fails the reverse rows
     - PMOS blocking diodes on every pull-down that can go below VSS, so no n+ junction feeds a gate; 1 MOhm of rppd on each well; share ladder of 17 kOhm segments; a ddnwpsub diode on every well in the top level.
     - ``reverse``: ``vmax_v`` 2.85 V (slow_hot), pin current 0.38 mA (fast_hot).
   * - Under reverse the pull-up of g1 turns P1 on, and rail-side devices biased from VCTL see VCTL fall below VSS.
     - Fails the reverse rows
     - The pull-up's gate has its own selector on the higher of VPIN and g1; the g3 pull-down cascode and the rail discharge are biased from the midpoint of VCTL and the rail; reverse pull-ups of g3 (MR, gated from a tap between the rail and N1) and of g2 (MR2, gated from a tap between N2 and VPIN).
     - ``reverse``: worst device 2.85 V (slow_hot); ``backfeed``: 2.33 V (slow_cold).
   * - Power-up leaves little margin at slow_cold.
     - Margin
     - Bias start-up within 2 us of VCTL reaching 1.9 V; CON released by a ready detector as soon as the bias runs; the boost.
     - ``powerup_fast`` and ``powerup_slow``: rail and FLAG at 0 us at every corner; ``startup``: started at every corner.
   * - At 3.5 mm the stack misses the 120 mV stretch.
     - Stretch row
     - 4.48 mm per device in four units.
     - ``drop``: 100.8 mV at slow_hot, at 3.0 V and 10 mA.
   * - Extracted fingers could push CI past its time.
     - CI time
     - Not yet met: the layout is not drawn. The rule stands for the layout: one instance per unit.
     - None yet; listed in signoff/pending.

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 22 12 33 33

   * - Case
     - Outcome
     - Fix or reason
     - Bench and figure seen
   * - The last device to close at the release takes the whole pin.
     - Fixed
     - The holds keep g2 and g3 at fractions of g1 while g1 comes down, so the three devices close together instead of one by one.
     - ``release`` (5 V down to 3.7 V, then to the supply): ``vmax_v`` 2.84 V (slow_cold).
   * - Nothing opens the switch when the pin falls below a rail that is held up.
     - Still open
     - The undervoltage release now opens P1 through its pull-up below a pin of 2.5 V, and MR2 turns P2 off; but MR, a few uA, lifts g3 only over microseconds, so P3 stays on while the pin falls below the held rail and the pin-referenced clamps see N1's level. KE and KF keep g2's pull-down cascode within limits; a clamp device still exceeds 3.0 V. Negative pin ramps cannot be simulated in ngspice 45, so the fall is benched only as far as 0 V (doc/failures.md).
     - ``reverse_fall_held`` (stand-in): 3.07 V on CPA at slow_cold, 2.87 V at tt; listed in signoff/pending.
   * - Power-up and function pass with the switch open because they state no load.
     - Fixed
     - Every power-up, function, trip and release bench loads the rail with 10 mA at 3.3 V and 100 pF, and ``function`` requires the rail within 200 mV of the pin after the release.
     - ``function``, ``powerup_fast``, ``powerup_slow`` as above.
   * - P1's pull-down resistor cannot both pass the boost and protect reverse sharing.
     - Fixed differently
     - A PMOS blocking diode replaces the resistor, so the boost is not limited and no junction current reaches g1.
     - ``reverse``: worst device 2.85 V (slow_hot).
   * - The gate holds see up to 5 V under reverse with the rail at 3.3 V.
     - Fixed
     - The hold string hangs from g1, not VPIN, so under reverse its taps follow N1; a two-diode clamp keeps T3 within about 2 V of g3; the holds are fed through blocking diodes.
     - ``reverse``: no hold device above 2.9 V at any corner.
   * - No bench ever ties a trim strap.
     - Fixed
     - ``trim`` runs every strap code and judges the shift from mid code.
     - ``trim``: +34.4 to +37.4, -78.1 to -74.8 and -43.0 to -42.5 mV over the corners.

Review of the first landed circuit
----------------------------------

The landed schematic was read as netlists and waveforms, and its benches were rerun with single changes to the simulator options or the stimulus. Figures in this table are from ``signoff sim`` runs of the schematic made on 2026-12-23, at the corner named.

.. list-table::
   :header-rows: 1
   :widths: 22 10 34 34

   * - Failing case
     - Severity
     - Fix or reason
     - Bench and figure seen
   * - A 1 nS shunt on every node (``rshunt``) pulled floating wells 0.3 to 0.5 V below their sources and hid device stress: without it stress_sweep gave 3.031 V on XMPC at slow_cold.
     - Binding row missed
     - No global shunt in any bench. XMPC's gate moves from K1 to K2; W2 and W3 get the same 5 MOhm rest as W1; the trip bench gets the worst-device-voltage script.
     - ``stress_sweep``: 2.71 V at slow_cold, 2.67 V at tt; ``trip``: 2.81 V at slow_cold.
   * - Backward Euler everywhere, for a stall blamed on the comparator: with gear order 2, function at tt stopped at the gate driver's reset edge.
     - Every transient figure
     - The stall is a Newton divergence across a nanosecond logic edge that turns the solution to NaN in a kit model, after which ngspice cannot recover (doc/failures.md). Every bench now runs gear order 2 with trtol=1, a tighter step control, and no bench keeps order 1.
     - Every bench completes at every corner in the CI run; ``divider_ratio``, a block bench outside CI, takes 10 ns steps through its VREF step.
   * - Reverse ramps and supply sequences were not simulated.
     - Specification's -5 V ramps unshown
     - The -5 V state is reached from an operating point that holds the unpowered control path at 0 V. Ramps below 0 V stop wherever a well crosses 0.255 V of forward bias on the kit's ddnwpsub, whatever the method (eight recorded attempts, doc/failures.md); reverse_fall and reverse_fall_held stand in for them as far as 0 V.
     - ``reverse`` at every corner: 2.85 V, 0.38 mA at worst; ``reverse_fall``: 2.38 V; ``reverse_fall_held``: 3.07 V, open; ``reverse_ramp`` in signoff/pending.
   * - W2 and W3 had no rest, so an ordinary power-down stopped the simulation with wells below VSS.
     - Power-down unbenched
     - Rests on W2 and W3. The switch is released below a pin of 2.5 V by a second comparator, so the pull-downs let go of the gates as the pin falls; at that release the rail discharge still pulls the gates below VSS for a short time. A Schmitt ready detector keeps CON from chattering.
     - ``powerdown``: completes at every corner, wells at or above 0 V, g1 above -0.04 V, worst device 2.38 V; ``dip``: rail back within 2.4 us.
   * - The ready detector read ready with the bias off, so CON toggled on a slow ramp and passed 0.8 V in a hot plug.
     - Hot-plug outcome set by leakage
     - A 4 MOhm rhigh pull-up on the ready node, independent of the bias, and the undervoltage comparator, whose output reads low supply while VCTL is too low to run it.
     - ``powerup_slow``: ``con_toggles`` 1 at every corner; ``hotplug``: 1 or 0.
   * - ctl_clamp's XM2 had a well of its own with no well diode.
     - Reverse current unmodelled
     - The well is brought out as NW2 and gets its ddnwpsub in the top level. Tying it to VCTL instead lifted VCTL to 3.07 V at 8 V at slow_cold through body effect.
     - ``stress_sweep``: 2.71 V at slow_cold.
   * - The lock gave the five reverse rows their reason and added the drawn stack's limits.
     - Lock check
     - The lock is copied unchanged; the stand-in rows reverse_fixed_* and their 'tool:' entries are retired.
     - ``signoff run --only lock`` passes.
   * - Device-voltage margin: the budget is 2.85 V at every corner, and release (2.88 V) and trip (2.85 V) were above it at slow_cold on M1C.
     - Margin
     - BD1, the blocking diode of g1's pull-down, is 40u, so it drops less at the boost current. K1 at 0.7 of the pin was tried and put 3.3 V on M1C in the off state.
     - ``release``: 2.84 V, ``trip``: 2.81 V at slow_cold.
   * - Transient sharing: 11.4% at slow_hot against the 10% mark.
     - Margin
     - T2 at 0.80 of g1, so F2 holds g2 closer to N1 and P2 does not leak N1 down after a trip.
     - ``step``: ``share_error_pct`` 3.2 to 6.6% over the corners, a project row.
   * - Mismatch was run only on the trip and hysteresis.
     - Sharing under mismatch unshown
     - Project rows with 10 samples on the worst device voltage of step, release and hot plug at the corner where each is worst.
     - ``step`` at fast_hot: 2.70 to 2.76 V; ``release`` at slow_cold: 2.80 to 2.86 V; ``hotplug`` at fast_hot: 2.79 to 2.82 V; ``reverse`` at slow_hot: 2.80 to 2.96 V (CI run).
   * - The blocks were never run at the crossings of the specification's ranges.
     - Corners not closed
     - ``make crossings`` runs each block's own bench at slow and cold, fast and hot at 3.0 V, and slow transistors with bcs passives and fast transistors with wcs passives, and writes doc/crossings.md.
     - ctl_clamp missed its VCTL budget of 1.8 to 2.8 V at three crossings then; the other blocks met theirs. The budget is now the fed blocks' headroom, 1.6 to 2.85 V, met at every crossing (finding 20 below, doc/crossings.md).
   * - A planted circuit fault was missing.
     - Fault coverage
     - tests/faults/ladder_segment_long.patch draws the middle segment of the share ladder twice as long.
     - ``stress_sweep`` at tt: 3.92 V against the 3.0 V row, so the row fails.

Review of the drawn stack
-------------------------

The pass stack is drawn by ``layout/pass_stack.tcl`` (``make layout``) and extracted by ``make extract``. Figures in this table are from the extracted stack: ``signoff sim`` runs made on 2026-12-23 at the corner named, and the CI run that the README's table lists.

.. list-table::
   :header-rows: 1
   :widths: 22 10 34 34

   * - Failing case
     - Severity
     - Fix or reason
     - Bench and figure seen
   * - Magic extracts 1490 MOS fingers and 254 resistor bars; every bench would simulate them one by one.
     - CI time
     - ``scripts/merge_fingers.tcl`` merges parallel fingers into one instance and series bars into one resistor: 69 MOS and 34 resistors, the schematic's 115 devices less the shorted dummies and with each pass device's four parallel units in one instance, whose mismatch the kit scales with the whole gate area.
     - ``powerup_slow`` at slow_cold: 16 s on the schematic, 52 s with fingers merged, 38 s with chains merged as well.
   * - Matching of the drawn pass devices, ladder and grading capacitors.
     - Sharing
     - P1 to P3 in four units each, P1 P2 P3 P3 P2 P1 over P3 P2 P1 P1 P2 P3, one n-well a unit; the ladder RL1 RL2 RL3 RL3 RL2 RL1 and the gate-bias string in 100 um units mirrored about its middle, each with a dummy at each end; CT1 to CT3 in eight 19.6 um units, D CT1 CT2 CT3 CT1 CT1 CT3 CT2 CT1 D. Project rows step_share_mismatch and stress_sweep_mismatch, 10 samples each, on the extracted stack.
     - ``step``: ``share_error_pct`` 12.4% at slow_hot on the first drawn stack (the wiring's capacitance on T2 and T3, doc/failures.md); with the taps shortened and a fifth CT1 unit 3.7 to 6.8% over the corners and 6.4 to 7.5% over 10 samples at slow_hot; ``stress_sweep``: 2.666 to 2.713 V, and 2.703 to 2.721 V over 10 samples at slow_cold (CI run).
   * - A layout slip that the schematic cannot show.
     - Fault coverage
     - ``tests/faults/selector_wrong_well.patch`` draws the well selector W2A with its body on W1; the fault entry of ``signoff/pass_stack.toml`` expects ``lvs`` to fail. ``tests/faults/ladder_segment_long.patch`` now lengthens RL2 in the schematic and the layout alike, so that LVS still matches and ``stress_sweep`` on the extracted stack catches it.
     - ``signoff run`` faults check (CI run).

Review of the model and the logic
---------------------------------

Figures in this table are from ``signoff sim signoff/milldam_guard.toml model`` and ``model_check`` runs made on 2026-12-23 at the corner named, and from the CI run that the README's table lists.

.. list-table::
   :header-rows: 1
   :widths: 22 10 34 34

   * - Failing case
     - Severity
     - Fix or reason
     - Bench and figure seen
   * - The chip's simulations cannot carry the switch on transistors through long supply-fault sequences.
     - Chip verification
     - A real-number model whose parameters come from block runs at each corner (divider ratios at each strap code, the undervoltage reference, comparator offsets, the drawn stack's on-resistance, the delays from a crossing to the rail and FLAG, the reverse pin current), compared on the rising trip with the whole circuit at the same corner in the same command.
     - ``model``: ``trip_error_mv`` 2.2 to 4.0 mV over the corners (model against extracted); the model's hysteresis is 5 mV above the circuit's (79.7 to 84.9 against 74.3 to 79.9 mV), since it leaves out the comparator's own hysteresis delay. ``model_check``: 0 failures of 289,899 checks, 0 unknown outputs.
   * - A slip in a block the model is characterised from.
     - Fault coverage
     - ``tests/faults/divider_trim_segment_long.patch`` lengthens RA, the segment TRIM0 shorts, from 8.86 to 20 um; the model takes the wrong ratio and its self-checking bench counts the TRIM0 and both-strap shifts outside their limits. A first choice, RT 3% long, moved the trip past the trip bench's 3.95 V ramp at slow_cold, so the circuit's trip run in the model command failed, which a fault check counts as no catch.
     - ``model_check`` with the patch: 2 failures (run on 2026-12-23); the faults check in CI.
   * - Logic, its flow and its fault.
     - Not applicable
     - There is no synthesised logic: the straps, the gate driver, the ready detector and the one-shot are sg13_hv transistor circuits, and the kit's standard cells are thin-oxide devices that the 3.3 V pin excludes. No OpenROAD flow, slack check or logic fault applies.
     - README, section Logic.

Review of the drawn core, the model and the documents
-----------------------------------------------------

The drawn stack, the model and the documents were read again as netlists, layout and waveforms, and the plan was redrawn for reverse current with the switch on, the well junction in ngspice 45 and the power path in the layout. Figures in this table are from ``signoff sim`` runs made on 2026-12-23 at the corner named (the pass stack extracted, the control blocks schematic), unless the CI run that the README's table lists is named. Findings 13 to 16 wait for the redrawn stack and findings 17 and 24 to 28 for the reverse-current detector, so they stay open here.

.. list-table::
   :header-rows: 1
   :widths: 6 22 10 30 32

   * - Finding
     - Failing case
     - Severity
     - Fix or reason
     - Run that covers it
   * - 13
     - On a resistance extraction of the drawn stack, stack_drop gives 588.9 mV at tt and 623.3 mV at slow_hot: the 2 um Metal4 spines of VPIN and VRAIL are about 19 Ohm each, and the ports sit at their far ends.
     - Binding row, once the wires count
     - Open. The stack is to be redrawn with VPIN, N1, N2 and VRAIL in top metal straight over their units and its drop judged on a resistance extraction. Every drop figure so far comes from the capacitance-only extraction and leaves the wires out.
     - None yet; stack_drop on the ``rc`` extraction with the redrawn stack.
   * - 14
     - Each 2 um spine carries 10 mA (5 mA/um against the technology LEF's 2 mA/um for Metal2 to Metal4), and one 16-cut via3 carries 6.1 mA of its 6.4 mA.
     - Reliability
     - Open, with the redrawn stack: every power-path wire and via sized for 20 mA, and a table of them in the datasheet.
     - None yet.
   * - 15
     - The pass wells lie 66 to 244 um from the nearest substrate tap, with no tie between the W1, W2 and W3 wells, which sit 3 um apart; under reverse supply W1 and W2 forward-bias next to W3 on a held rail.
     - Survival under reverse supply
     - Open, with the redrawn stack: substrate rings around each pass row and between wells at different potentials, and an n-well collector ring around the groups that forward-bias.
     - None yet.
   * - 16
     - Solved as a resistor network, the units next to the spines carry about twice the current of the far ones (P1A 3.84 mA, P1B 1.88 mA).
     - Matching and current density
     - Open, with the redrawn stack: each unit row fed from a centred strap or a top-metal mesh, the units' currents equal within 10% on the resistance extraction.
     - None yet.
   * - 17
     - reverse_fall_held at slow_cold: the held rail drives about 35 mA back through the closed switch; when CON falls the pull-up takes g1 to the falling pin and P1 conducts backwards, up to 0.22 A, with 3.04 V on P1 and CPA.
     - Project row missed
     - Open. A reverse-current detector that opens all three devices, and g1's pull-up handed to N1 once the pin is below it, are planned. The row stays in signoff/pending.
     - ``reverse_fall_held``: 3.040 V at slow_hot and 3.029 V at slow_cold (CI run of commit c4f9bf4).
   * - 18
     - ngspice 45 steps the kit ddnwpsub's sidewall charge at half its sidewall potential, so every ramp of the pin below VSS stopped.
     - Specification's ramps unshown
     - Fixed for the benches: every well junction is a ``well_junction`` (spice/well_junction.spice, the kit's element unchanged); the benches that take the pin below VSS include spice/well_junction_ngspice45.spice instead, the same four junctions with each sidewall capacitance on bottom parameters. ``reverse_ramp`` stays in signoff/pending with a 'tool:' reason.
     - ``well_junction`` at the four corners (-40, 27, 125 C): DC current within 0.035% from -5 to +0.7 V of bias, capacitance within 0.001% from -5 to +0.1 V, charge step of the kit's element 1.2 to 2.5 fC against none for the stand-in (peak over end current 0.995 to 1.000). ``reverse_plug``, ``reverse_ramp_loaded``, ``reverse_recovery`` and ``supply_sequence`` at every corner, each with 10 mismatch samples at fast_hot (README's table).
   * - 19
     - benches/startup.sp loaded VBN with 54 unit gates where the netlists hold 62, drew 5 units from VCTL where the path takes about 10, and put 6 unit PMOS gates on VBP where the netlist has a quarter of one.
     - Honesty of a locked row
     - Fixed: benches/startup.sp runs the whole top level, every block and the drawn stack, from all nodes at 0 V on the 10 us and the 1 ms ramp, and reads the unit current as the drain current of the bias block's own diode XM1, so bias_startup is judged on the loads the netlists hold and no probe sits in the circuit.
     - ``startup``: started at every corner (CI run of commit c4f9bf4; unit current 0.78 uA at tt on both ramps).
   * - 20
     - With the pin at 8 V at ss, -40 C and bcs passives VCTL reached 2.879 V; at slow_cold the undervoltage comparator's tail sat at 52 mV; the switch released at 2.38 V and closed at about 2.5 V, not at 2.5 V as documented.
     - Margin
     - Fixed: the crossing ss_cold_bcs (ss, -40 C, bcs, 3.0 V) is in ``make crossings``. ctl_clamp's two PMOS diodes, 24 um instead of 20 um, bring VCTL there to 2.836 V at an 8 V pin, and VCTL at a 3.0 V pin is 1.616 V at its lowest (fast_hot_3v0). ctl_clamp's budget is restated as the headroom of the blocks it feeds, 1.6 to 2.85 V: the bias, both comparators and the gate driver meet their own figures at every crossing, so ctl_clamp_crossings is gone from signoff/pending. The undervoltage comparator now compares UVTAP, a new tap of the divider at 0.44 of the pin, with REFUV at 0.917 of VREF (0.880 while the switch is allowed), so its inputs sit near 1.06 V where it switches. Measured on a 20 mV/us ramp of the pin (``undervoltage``), the switch releases at 2.385 to 2.389 V and closes again at 2.495 to 2.502 V over the corners, and the README and datasheet give these levels.
     - ``make crossings`` (doc/crossings.md, 2026-12-23, 0 failures); ``undervoltage`` at every corner, tail 267 to 418 mV, the row ``undervoltage_tail`` at least 150 mV (CI run of commit c4f9bf4).
   * - 21
     - Started with the pin up, the model kept its comparator unknown: no rail, no FLAG.
     - The model fails its main use
     - Fixed: evaluated at time 0, an unknown comparator takes the rising threshold.
     - ``model_start``, ``model_start_trip`` met at tt.
   * - 22
     - Single mutations of the model (hysteresis removed, delays removed, reverse current five times larger or of the wrong sign) pass model_check, and model_trip reads the model at its FLAG edge against the circuit's comparator edge.
     - The model's self-check is weaker than reported
     - Open, for the model's next revision: chatter about the measured trips, hysteresis and delay checks, both signs of the pin current bounded, the same event compared, and the mutations kept as listed cases.
     - None yet.
   * - 23
     - ``make sim`` on a fresh clone with an empty HOME stopped at once, because the configuration names the merged extraction that ``make sim`` did not build.
     - The README's first command
     - Fixed: ``make sim`` depends on ``make extract``, which draws and extracts the stack first.
     - ``make sim`` on a fresh clone in ``.ci/run``'s run (README).
   * - 24
     - With a held rail, cutting P1 alone leaves N1 and N2 at the rail and g2 and g3 on their clamps, so P1 alone holds 3.0 V at a pin of 0.3 V and 3.65 to 4.1 V once P2 turns off.
     - Binding device limit
     - Open, with the detector: strong pull-ups, switched by it, that take g3 to VRAIL and g2 to N2.
     - None yet; reverse_ramp_held with the detector.
   * - 25
     - No node can feed g1's pull-up with the higher of VPIN and N1: WS1 is held through megaohms, and fed from it the pull-up only shares its charge with g1.
     - The switch would not open
     - Open, with the detector: the pull-up stays on VPIN for the cut, and a PMOS switched by the detector from N1 to g1 takes over once the pin is below N1.
     - None yet.
   * - 26
     - The detector's inputs see 8.3 V one way (pin at -5 V, rail held at 3.3 V) and 8 V the other (pin at 8 V, rail discharged).
     - Detector destroyed, pin current row missed
     - Open, with the detector: its front end split over graded sg13_hv devices, every well on a selector behind rppd.
     - None yet.
   * - 27
     - Dividing both inputs to the comparator's 1.2 V leaves about 11 mV at its input for the 10 to 80 mV window, less than its offset budget and the trim straps' shift.
     - Window missed, false opening under load
     - Open, with the detector: it compares at pin level, without division.
     - None yet; reverse_detect with 10 mismatch samples.
   * - 28
     - The control current is 32.7 uA at tt against the locked 40 uA, and two more 500 kOhm strings would draw 13 uA before a comparator; the undervoltage comparator's 4 uA already moved VCTL from 1.72 to 1.64 V at fast_hot with the pin at 3.0 V.
     - Locked row and VCTL headroom
     - Open, with the detector: at most 6 uA at tt, biased from the pin side where it can be, and VCTL at 1.6 V or more at fast_hot and slow_cold with the pin at 3.0 V.
     - ``idle``: 32.8 uA at tt (CI run of commit c4f9bf4).
   * - 29
     - README and datasheet: drop met (resistance extraction: missed); gates never below VSS (briefly below at the release).
     - Documents mislead users
     - Fixed: both state the missed drop and the undershoot.
     - None; documents only.

Gate-to-bulk voltage
--------------------

The kit's sg13_hv model cards carry VGB_MAX = 3.0 V beside VGS_MAX, VDS_MAX and VGD_MAX. ``scripts/vmax.tcl`` prints, for every bench with the vmax post step, each device's largest \|Vgb\| with its \|Vgs\| and gate drive at that instant, and their largest as ``vgb_max_v``, a figure that gates nothing. The table lists every device above 3.0 V, from ``signoff sim`` runs of stress_sweep, reverse, step, trip, hotplug, step_noload, backfeed, release, powerdown, dip, reverse_fall and reverse_fall_held at the four corners (2026-12-23, extracted stack, schematic control blocks, without mismatch). A channel counts as inverted where the gate drive (for an NMOS the larger of Vg - Vs and Vg - Vd, for a PMOS the larger of Vs - Vg and Vd - Vg) exceeds the device's own threshold at its source-to-bulk bias, the kit's PSP ``vth`` for the same device at that corner; drive minus threshold is given. No device of the gate driver, ctl_clamp, bias, divider or comparators exceeds 3.0 V.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 12 20

   * - Device (extracted)
     - Gate / bulk
     - Largest \|Vgb\|
     - Drive less threshold
     - Inverted
     - Where
   * - XM1C (X156)
     - K1 / VSS
     - 6.40 V
     - -0.42 to -0.20 V
     - no
     - 8 V: sweep, step, hot plug
   * - XF2 (X330)
     - T2 / VSS
     - 6.40 V
     - -0.64 to -0.28 V
     - no
     - 8 V
   * - XKE (X659)
     - D2C / VSS
     - 5.53 V
     - -0.36 to -0.21 V
     - no
     - 8 V
   * - XM1B (X124), XM2C (X1130)
     - K2 / VSS
     - 4.80 V
     - -0.39 to -0.17 V
     - no
     - 8 V
   * - XKA (X1001)
     - K2 / VSS
     - 4.80 V
     - 0 V of drive (diode)
     - no
     - 8 V
   * - XMPB (X274), XMPC (X1467)
     - K2 / VSS
     - 4.80 V
     - +0.04 to +0.24 V
     - yes
     - 8 V
   * - XW1B, XPGB, XG1B
     - VPIN / W1
     - 4.80 V
     - +1.43 to +2.17 V
     - yes
     - -5 V
   * - XKF (X1063)
     - KE / VSS
     - 4.59 V
     - 0 V of drive (diode)
     - no
     - 8 V
   * - XBDP (X862)
     - DPC / W1
     - 3.92 V
     - +0.07 to +0.18 V
     - yes
     - 8 V, dip
   * - XBD1 (X553)
     - D1C / W1
     - 3.42 V
     - +0.05 to +0.06 V
     - yes
     - 8 V
   * - XM2B, XM1E
     - K3 / VSS
     - 3.20 V
     - -0.41 to -0.19 V
     - no
     - 8 V
   * - XKB
     - K3 / VSS
     - 3.20 V
     - 0 V of drive (diode)
     - no
     - 8 V
   * - XMPE
     - K3 / VSS
     - 3.20 V
     - +0.06 to +0.13 V
     - yes
     - 8 V
   * - XF3 (X200)
     - T3 / VSS
     - 3.20 V
     - -0.85 to -0.54 V
     - no
     - 8 V
   * - XMDC (X147)
     - KD / VSS
     - 3.12 V
     - -0.43 to -0.27 V
     - no
     - slow_cold and tt
   * - XM3B (X995)
     - KD / VSS
     - 3.12 V
     - +0.06 to +0.07 V
     - yes
     - slow_cold and tt
   * - XBD2 (X231)
     - D2C / W2
     - 3.07 V
     - +0.17 to +0.20 V
     - yes
     - reverse_fall_held
   * - XW2B, XG2B
     - N1 / W2
     - 3.01 V
     - +2.06 V
     - yes
     - reverse at fast_hot

Twelve NMOS on the substrate are not inverted while \|Vgb\| exceeds 3.0 V: the cascodes and diodes of the pull-down stacks on the K taps (0.8, 0.6 and 0.4 of the pin), the hold followers F2 and F3 on T2 and T3, XKE and XKF, and XMDC. Each holds its share of an 8 V pin as a source follower, its source about a threshold below its gate, so its drive sits 0.17 to 0.85 V below its body-biased threshold, in weak inversion or depletion, for as long as the pin stays at 8 V. They are not fixed in this revision. A fix must keep each of them conducting a small current while it holds its share, or give it a well of its own, and both change the drawn stack; it is listed in signoff/pending as ``vgb_weak_inversion`` for the redrawn stack.
