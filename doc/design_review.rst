Design review
=============

The plan was reviewed before design work, and a second set of cases was worked through it afterwards. Each fault below names the failing case, its severity, the fix now in the circuit (or why there is none), and the bench that shows it. Figures are from the schematic, from the runs of ``signoff sim signoff/milldam_guard.toml BENCH --corner C`` made on 2026-12-22 that the README's table lists, at tt in the bench named unless a corner is given.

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
     - Hold string from g1 (taps at 0.77 and 0.40 of g1, compensated by cmim), an NMOS follower on each tap holding g2 and g3, fed from g1 and g2 through PMOS blocking diodes.
     - ``step``: ``vmax_v`` 2.68 V at tt and 2.77 V at worst (slow_hot), ``rail_peak_v`` 3.79 V at tt; ``share_error_pct`` 15.2% at tt and 12.1 to 21.4% over the corners. The plan's pass mark is 10%, so the share part of this fix does not hold: N1 stops low after the collapse and the weak forward selectors lift g2 to N1 only slowly (doc/failures.md, and step_share in signoff/pending). No device voltage row is missed.
   * - At the release the gate selectors hold the switch open against a weak pull-down.
     - Switch latches open
     - Forward half of each gate selector weak (0.3u/10u), reverse half strong (4u/1u); a ten-unit boost for about 5 us after CON rises, on top of a four-unit hold.
     - ``function`` ok at every corner; ``release``: ``rail_ok_us`` 2.6 us at tt, 3.0 us at slow_cold; ``powerup_fast`` and ``powerup_slow``: 0 us at every corner.
   * - Junction current at -5 V lifts N1 and pushes P1 past the limit.
     - Fails the reverse rows
     - PMOS blocking diodes on every pull-down that can go below VSS, so no n+ junction feeds a gate; 1 MOhm of rppd on each well; share ladder of 17 kOhm segments; a ddnwpsub diode on every well in the top level.
     - ``reverse``: ``n1_above_pin_rail33_v`` 2.81 V (thirds would be 2.77 V), ``vmax_v`` 2.86 V at tt.
   * - Under reverse the pull-up of g1 turns P1 on, and rail-side devices biased from VCTL see VCTL fall below VSS.
     - Fails the reverse rows
     - The pull-up's gate has its own selector on the higher of VPIN and g1; the g3 pull-down cascode and the rail discharge are biased from the midpoint of VCTL and the rail; reverse pull-ups of g3 (MR, gated from a tap between the rail and N1) and of g2 (MR2, gated from a tap between N2 and VPIN).
     - ``reverse``: worst device 2.93 V at slow_cold; ``backfeed``: 2.42 V or less at every corner.
   * - Power-up leaves little margin at slow_cold.
     - Margin
     - Bias start-up within 2 us of VCTL reaching 1.9 V; CON released by a ready detector as soon as the bias runs; the boost.
     - ``powerup_fast`` and ``powerup_slow``: rail and FLAG at 0 us at every corner; ``startup``: started at every corner.
   * - At 3.5 mm the stack misses the 120 mV stretch.
     - Stretch row
     - 4.48 mm per device in four units.
     - ``drop``: 81 mV at tt, 105 mV at slow_hot, both at 3.0 V and 10 mA.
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
     - ``release`` (5 V down to 3.7 V, then to the supply): ``vmax_v`` 2.45 V at tt and 2.56 V at slow_cold.
   * - Nothing opens the switch when the pin falls below a rail that is held up.
     - Still open
     - MR and MR2 turn P3 and P2 off whenever the stack blocks a reverse voltage, but they are weak (several uA) and g1 has only its selector, so a pin falling from the on state below a held rail, with the switch carrying current backwards, is not shown to open in time. Negative pin ramps also cannot be simulated in ngspice 45 (see doc/failures.md).
     - Listed in signoff/pending.
   * - Power-up and function pass with the switch open because they state no load.
     - Fixed
     - Every power-up, function, trip and release bench loads the rail with 10 mA at 3.3 V and 100 pF, and ``function`` requires the rail within 200 mV of the pin after the release.
     - ``function``, ``powerup_fast``, ``powerup_slow`` as above.
   * - P1's pull-down resistor cannot both pass the boost and protect reverse sharing.
     - Fixed differently
     - A PMOS blocking diode replaces the resistor, so the boost is not limited and no junction current reaches g1.
     - ``reverse``: worst device 2.86 V at tt and 2.93 V at slow_cold, on that blocking diode.
   * - The gate holds see up to 5 V under reverse with the rail at 3.3 V.
     - Fixed
     - The hold string hangs from g1, not VPIN, so under reverse its taps follow N1; a two-diode clamp keeps T3 within about 2 V of g3; the holds are fed through blocking diodes.
     - ``reverse``: no hold device above 2.9 V at any corner.
   * - No bench ever ties a trim strap.
     - Fixed
     - ``trim`` runs every strap code and judges the shift from mid code.
     - ``trim``: +36.5, -77.1 and -42.8 mV at tt; within the rows at every corner.
