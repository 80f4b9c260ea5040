# milldam-guard

milldam-guard is a supply protection switch for a power-management chip on IHP SG13G2. It passes an external supply of 3.0 to 3.6 V on the pin VPIN to an internal rail VRAIL at 10 mA with little drop, blocks +8 V and -5 V on the pin, and raises FLAG while it blocks an overvoltage. It uses only sg13_hv MOS, the kit's rhigh and rppd resistors, cap_cmim and the kit's diodes.

Three sg13_hv PMOS pass devices in series share the blocked voltage. A rhigh share ladder holds their midpoints N1 and N2 at thirds when the stack is off, each device's gate and n-well follow the higher of its two terminals through cross-coupled PMOS selectors, and every junction path to the substrate is limited by series rppd or blocked by a PMOS diode under reverse supply. When the switch is on, stacked NMOS pull-downs lower the gates, but never below a clamp referenced to the device's upper terminal, so no gate sees more than the sg13_hv limit. A hold string hung from P1's gate keeps the gates of P2 and P3 at fractions of the pin while the rail collapses after a trip, so the three devices share the pin at every instant. A second comparator, on its own tap of the divider, releases the switch below a pin of about 2.39 V. At that release the rail discharge pulls the pass devices' gates below VSS for a short time, and the hold NMOS sources on G2 and G3 conduct into the substrate. The switch closes again only once the bias runs and the pin is back above about 2.50 V (the undervoltage bench, see Results).

```
 VPIN ──┬── P1 ── N1 ── P2 ── N2 ── P3 ──┬── VRAIL
        │  share ladder, hold string and holds, │
        │  selectors, clamps, pull-downs,       │
        │  pull-up, rail discharge (pass_stack) │
        │                    ▲ CON, BOOST, PUON, DISON
        ├─ ctl_clamp ─ VCTL ─┼─ bias ─ comparator ─ gate_driver ─ FLAG
        │                    │            ▲
        └─ divider (trim, hysteresis) ────┘◄── VREF
                    ▲ TRIM0, TRIM1
```

## Ports

| Port | Direction | Function |
|---|---|---|
| VPIN | supply in | external pin: 3.0 to 3.6 V in operation, survives -5 V to +8 V |
| VRAIL | supply out | internal rail: VPIN less the drop when on, near 0 V when blocking an overvoltage |
| VSS | ground | ground and substrate |
| VREF | analog in | 1.20 V reference for the overvoltage trip and the undervoltage release and re-close (about 2.39 and 2.50 V of pin); it must lead the pin at power-up (at least 0.6 times VPIN until 1.2 V) |
| TRIM0, TRIM1 | static in | trip straps, pulled up to VCTL inside; both open is the mid code |
| FLAG | out | 0 to VCTL: high while the switch blocks an overvoltage |

Tying TRIM0 to VSS raises the trip by one step of about 40 mV, tying TRIM1 lowers it by two steps, and tying both lowers it by one. The straps are static.

## Results

Every figure below comes from `signoff run` inside `.ci/run` on a clean clone of commit c4f9bf4, 2026-12-23, at the four corners (tt, slow_hot, slow_cold, fast_hot), with 10 mismatch samples where a row names them. "Worst" is the worst value over the corners the row covers. The pass stack is the **extracted** layout (Magic, capacitance only, fingers and resistor bars merged by `make extract`); ctl_clamp, bias, divider, comparator and gate_driver are **schematics**. The model rows are the real-number model's (**model**), with its parameters from block runs of the same netlists at each corner. The whole CI run passed (5 passed, 0 failed, SIGNOFF OPEN) in 16 min 25 s of wall time on 8 cores and 108.5 min of CPU time (user 107.0, system 1.5); that CPU time is over the 90 minutes a 2-core machine can afford, as doc/failures.md records. `.ci/run` on commit 9f0bcdd, which changes only documents, signoff/pending and the datasheet plots, passed the same way in 14 min 60 s and 100.6 min of CPU time. `.ci/run` on a clean clone of commit 455bd98, which changes the model, its start test and the documents but no circuit or bench deck, passed the same way (5 passed, 0 failed, SIGNOFF OPEN with only reverse_fall_held_stress failing, SIGNOFF PASS for pass_stack) in 12 min 10 s of wall time and 80.2 min of CPU time (user 79.0, system 1.2); of its figures, those read against this table (model_trip, model_rise, model_bench, model_reset and reverse_fall_held_stress) are the same as in the run of c4f9bf4, and the model_start rows come from it.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| function_typical, function | 1 | 1 at every corner | all | met |
| drop at 3.0 V, 10 mA | at most 200 mV (stretch 120) | 623.3 mV (stack_drop on the resistance extraction of the drawn stack, 2026-12-23); 100.8 mV (extracted, capacitance only) | slow_hot | missed on the drawn stack with its wires: 588.9 mV (tt) and 623.3 mV (slow_hot) on the resistance extraction; 100.8 mV on the capacitance-only extraction. The 120 mV stretch is missed too; see stack_wire_resistance in `signoff/pending` |
| stress_sweep: 0 to 8 V | at most 3.0 V | 2.680 V (extracted) | fast_hot | met |
| stress_reverse: -5 V, rail at 0 V and 3.3 V | at most 3.0 V | 2.853 V (extracted) | slow_hot | met |
| stress_step: supply to 8 V in 10 us | at most 3.0 V | 2.713 V (extracted) | fast_hot | met |
| reverse_current_rail0 | at most 1.0 mA (stretch 0.3) | 0.306 mA | fast_hot | met; stretch missed at fast_hot only |
| reverse_current_rail33 | at most 1.0 mA (stretch 0.3) | 0.381 mA | fast_hot | met; stretch missed at fast_hot only |
| trip_rise | 3.72 to 3.92 V | 3.812 to 3.824 V | all | met |
| trip_rise_mismatch, 10 samples | 3.72 to 3.92 V | 3.798 to 3.847 V | all | met |
| hysteresis | 50 to 100 mV | 73.4 to 79.9 mV | all | met |
| hysteresis_mismatch, 10 samples | 50 to 100 mV | 70.9 to 80.8 mV | all | met |
| rail_peak in the step | at most 4.1 V | 3.880 V | slow_cold | met |
| powerup_fast rail and FLAG | at most 20 us | 1.38 us, 0 us | slow_cold, all | met |
| powerup_slow rail and FLAG | at most 20 us | 0 us, 0 us | all | met |
| control_current | at most 40 uA at tt | 32.8 uA | tt | met |
| bias_startup, on the whole circuit | 1 | 1 | all | met |
| model_trip: model against transistors, rising trip | at most 50 mV | 0.56 to 3.01 mV (model against extracted) | all | met |
| model_bench: self-checking bench failures | 0 at tt | 0 of 289,831 checks (model) | tt | met |
| model_reset: outputs unknown after reset in Icarus | 0 at tt | 0 (model) | tt | met |
| model_rise (project): the model's rising trip | 3.72 to 3.92 V | 3.813 to 3.825 V (model) | all | met |
| model_start (project): start test failures, the pin at 3.3 V or 8 V from time 0 | 0 at tt | 0 (model, CI run of commit 455bd98) | tt | met |
| model_start_trip (project): the start test's rising trip against transistors | at most 50 mV at tt | 1.76 mV (model against extracted, CI run of commit 455bd98) | tt | met |
| stack_drop (`signoff/pass_stack.toml`, the drawn stack alone) | at most 200 mV | 623.3 mV (resistance extraction, 2026-12-23); 100.9 mV (extracted, capacitance only) | slow_hot | missed on the drawn stack with its wires: 588.9 mV (tt) and 623.3 mV (slow_hot) on the resistance extraction; 100.9 mV on the capacitance-only extraction |
| pass_stack DRC, LVS | zero errors, match | 0 errors; LVS matches | | met |
| hotplug_stress, hotplug_rail_peak (project) | at most 3.0 V, 4.1 V | 2.822 V, 0.081 V | slow_cold, fast_hot | met |
| hotplug_con_toggles, powerup_slow_con_toggles (project) | at most 1 | 0, 1 | all | met |
| step_noload_stress, step_noload_rail_peak (project) | at most 3.0 V, 4.1 V | 2.678 V, 3.973 V | slow_cold | met |
| step_share (project) | at most 10% | 6.8% (extracted) | slow_hot | met |
| step_share_mismatch, 10 samples (project) | at most 10% | 6.3 to 8.0% (extracted) | slow_hot | met |
| stress_sweep_mismatch, 10 samples (project) | at most 3.0 V | 2.670 to 2.730 V (extracted) | slow_cold | met |
| backfeed_current, backfeed_stress (project) | at most 1.0 mA, 3.0 V | 0.107 mA, 2.345 V | fast_hot, slow_cold | met |
| release_stress, release_rail (project) | at most 3.0 V, 20 us | 2.844 V, 3.01 us | slow_cold | met |
| trim0_shift, trim1_shift, trim_both_shift (project) | 20 to 60, -100 to -60, -60 to -20 mV | 34.3 to 37.4, -78.1 to -74.5, -43.0 to -42.3 mV | all | met |
| powerdown_completes, powerdown_stress (project) | 1, at most 3.0 V | 1, 2.369 V | slow_cold | met |
| dip_completes, dip_stress, dip_rail, dip_flag (project) | 1, 3.0 V, 20 us, 20 us | 1, 2.501 V, 3.47 us, 0 us | tt, slow_cold | met |
| undervoltage_tail, undervoltage_reclose (project) | at least 150 mV, 1 | 267 mV, 1 | slow_cold, all | met |
| comparator_delay (project) | at most 150 ns | 49.5 ns | slow_cold | met |
| well_junction_dc, well_junction_cap (project): stand-in against the kit's ddnwpsub | at most 0.1% | 0.035%, 0.0007% | slow_cold, slow_hot | met |
| well_junction_continuous (project): stand-in's peak over end current on a driven ramp | at most 1.01 | 0.9996 | slow_cold | met |
| reverse_plug_stress, reverse_plug_current (project, stand-in): 0 to -5 V in 10 us | at most 3.0 V, 1.0 mA | 2.671 V, 0.305 mA | fast_hot | met |
| reverse_ramp_loaded_stress, reverse_ramp_loaded_current (project, stand-in): 3.3 to -5 V in 10 us from the on state, 10 mA and 100 pF | at most 3.0 V, 1.0 mA | 2.671 V, 0.305 mA | fast_hot | met |
| reverse_recovery_stress, _current, _rail, _flag (project, stand-in): -5 V back to 3.3 V in 10 us | 3.0 V, 1.0 mA, 20 us, 20 us | 2.671 V, 0.305 mA, 2.80 us, 0 us | fast_hot, slow_hot | met |
| supply_sequence_stress, _rail_after_ov, _rail_after_reverse, _current (project, stand-in) | 3.0 V, 1, 1, 1.0 mA | 2.714 V, 1, 1, 0.305 mA | fast_hot | met |
| step, release, hotplug, reverse stress under mismatch, 10 samples (project) | at most 3.0 V | 2.744, 2.868, 2.840, 2.904 V (extracted) | fast_hot, slow_cold, slow_cold, slow_hot | met |
| reverse_plug, reverse_ramp_loaded, reverse_recovery, supply_sequence stress under mismatch, 10 samples (project, stand-in) | at most 3.0 V | 2.699, 2.699, 2.699, 2.745 V (extracted) | fast_hot | met |
| reverse_fall_held_stress (project, stand-in) | at most 3.0 V | 3.040 V (extracted) | slow_hot | missed, open |
| reverse_fall_held_current (project, stand-in) | at most 1.0 mA | 0.106 mA | fast_hot | met |

The undervoltage bench ramps the pin from the supply to 2.0 V and back at 20 mV/us in the same run: the switch releases at a pin of 2.385 to 2.389 V and closes again at 2.495 to 2.502 V over the corners (schematic control path, extracted stack), with the comparator's delay of about 0.3 us, some 6 mV at that rate, included. These levels gate nothing.

Every device-voltage figure covers every sg13_hv device of the extracted stack and of the control blocks' schematics. The schematic's figures before the layout (commit b9a54d8) are in doc/design_review.rst; the drawn stack moved the step's share error from 6.6 to 6.8% and the held-rail fall from 3.065 to 3.014 V, and the other figures by at most 41 mV (the rail peak of the step with no load, 3.926 to 3.967 V).

## The drawn pass stack

![pass_stack layout](doc/pass_stack.png)

`layout/pass_stack.tcl` draws the stack from the kit's Magic device generators: P1 to P3 in four units each in common centroid (P1 P2 P3 P3 P2 P1 over P3 P2 P1 P1 P2 P3), each unit in an n-well of its own, the selectors, clamps and pull-downs in a PMOS and an NMOS row, the long resistors as straight bars in series, the gate-bias string and share ladder interdigitated with a dummy at each end, and the grading capacitors in nine equal MIM units with a dummy at each end. Its bounding box is 666 x 486 um, 323,772 um2 (`pass_stack.area_um2` in the CI run); the plot above is made by `make plot` from `build/layout/pass_stack.gds`. Every bench of `signoff/milldam_guard.toml` simulates its extracted netlist; `signoff/pass_stack.toml` judges the block alone (DRC, LVS, extraction and stack_drop) and plants a layout fault, a selector drawn on the wrong well, which LVS catches.

The pin ramps below 0 V that the specification names run as project rows: the plug from 0 to -5 V (reverse_plug), the fall from the on state into 10 mA and 100 pF (reverse_ramp_loaded), the return from -5 V to the supply (reverse_recovery) and a long sequence through 8 V, 0 V and -5 V (supply_sequence), each at every corner and with 10 mismatch samples at fast_hot. They run on a stand-in for the well junction, because ngspice 45 steps the kit's ddnwpsub charge where a well passes half its sidewall potential and stops there (see Simulation settings). The stand-in is shown equal to the kit's element by the well_junction bench, and the ramps stay listed as `reverse_ramp` in `signoff/pending` with a reason that starts with 'tool:'. The fall with the rail held at 3.3 V still puts 3.04 V on P1 at slow_hot and 3.03 V at slow_cold; it waits for the reverse-current detector. These items, and everything else that is open, are listed in `signoff/pending`, which CI prints.

Outside CI, `make crossings` ran each block's own bench at the crossings of the specification's ranges on 2026-12-23 (doc/crossings.md, schematic), with 0 failures. ctl_clamp's budget there is the headroom of the blocks it feeds, 1.6 to 2.85 V: VCTL comes to 2.836 V at an 8 V pin at ss, -40 C with bcs passives, and to 1.616 V at a 3.0 V pin at ff, 125 C, where the bias, both comparators and the gate driver still meet their own figures.

The datasheet, `doc/datasheet.md`, gives the same figures as a user guide, with the trim table, the area, the plots and the use of the model.

## The model

`model/milldam_guard.sv` is a real-number SystemVerilog model for your chip's simulations, with the IP's ports. Its parameters are never typed in: the command bench `model` (`scripts/model.tcl trip`) simulates the divider, the comparator, the gate driver, the drawn stack and the reverse state at the corner, writes them as `params.svh` into its run folder, runs the model on the trip ramp in Icarus, and compares its rising trip with the whole circuit's, simulated in the same command. `model_check` (`scripts/model.tcl check`) takes the typical corner's parameters and runs `model/tb_milldam_guard.sv`, a self-checking bench of both power-up ramps, the 8 V step, chatter about each trip point, -5 V and recovery, an overvoltage during that recovery, each trim code and 10 ms of random steps with a fixed seed, `model/tb_reset.sv`, which counts outputs that are ever unknown from time 0, and `model/tb_start.sv`, which starts the model with the pin already up at time 0 (held at 3.3 V, held at 8 V, and at 3.3 V then ramped to 8 V in 10 us), checks the rail, FLAG and the comparator, undervoltage and switch states, none of them ever unknown, and prints the pin where the comparator rises on that ramp, which the script compares with the whole circuit's rising trip. `make test` lints the model with `verilator --lint-only -Wall`. The planted fault `tests/faults/divider_trim_segment_long.patch` lengthens the segment that TRIM0 shorts; the model carries the wrong TRIM0 step and its self-checking bench fails (model_bench: 2 failures in the CI run).

## Logic

The design has no synthesised logic. The trim straps switch divider segments directly through sg13_hv transistors, and the gate driver, the ready detector and the one-shot are transistor circuits in xschem; the kit's standard cells are thin-oxide devices, which the 3.3 V pin and the 8 V blocking exclude. So no OpenROAD flow, timing check or logic fault applies, and none stands in `signoff/pending`.

## Stability and start-up

The design holds no linear feedback amplifier. Both comparators run open loop, with hysteresis from a switched divider segment. The control supply clamp is a shunt diode stack fed through a resistor. The only loops are regenerative on purpose (the comparators' hysteresis, the Schmitt trigger of the ready detector, the pull-up's gate selector), so there is no phase margin to show. The beta multiplier is the one self-biased block: bias_startup shows it reaching its operating current from all nodes at 0 V on a 10 us and a 1 ms ramp at every corner, within 2 us of VCTL reaching 1.9 V.

## Using it

You need the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), xschem, ngspice 45, Magic 8.3, Icarus Verilog 13, Verilator 5, Tcl 8.6, make, and the sign-off tool `signoff`, which judges every row of the specification. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

Draw the pass stack, extract it and merge its fingers and resistor bars (every bench simulates this netlist):

    make layout extract

Run the main bench (the whole function at the typical corner):

    make sim

Draw the layout plot `doc/pass_stack.png` and the datasheet's plots from fresh simulations (needs netpbm and ImageMagick; not part of CI):

    make plots

Run the tests (the netlists, the model's lint, then the script tests):

    make netlist test

Run each leaf block's own bench once at each crossing corner that the specification's ranges allow (slow and cold, fast and hot at 3.0 V, slow and cold transistors with bcs passives, slow transistors with bcs passives, fast transistors with wcs passives), two at a time, and rewrite doc/crossings.md with the figures and every failure:

    make crossings

The crossing corners live in `crossings/milldam_guard.crossings.toml`, which includes the sign-off configuration and adds them, so CI never judges a row there.

`.ci/run` installs what is missing, builds the netlists, draws and extracts the pass stack, runs the tests, runs `signoff run` on each configuration in `signoff/`, prints `signoff/pending`, and ends with a line of passed and failed steps.

## Layout of the sources

| Path | Contents |
|---|---|
| `xschem/` | the six leaf blocks as xschem schematics: pass_stack, gate_driver, ctl_clamp, bias, divider, comparator |
| `layout/pass_stack.tcl` | the Magic Tcl script that draws the pass stack from the kit's device generators (`make layout`) |
| `spice/milldam_guard.spice` | the top level, with the n-well junctions of the drawn wells and the estimated wire loads of the nets outside the stack |
| `spice/well_junction.spice`, `spice/well_junction_ngspice45.spice` | the n-well to substrate junction: the kit's ddnwpsub, and its stand-in for ngspice 45 that the benches below VSS include |
| `benches/` | one ngspice deck for each row of the specification and of the project's own rows, and one for each leaf block alone with its neighbours as loads (stack_drop, driver_delay, clamp_vctl, bias_unit, divider_ratio, comparator_delay); `stack_block.sp` is the drawn stack alone for `signoff/pass_stack.toml`, its controls fed through source impedances |
| `crossings/` | the configuration with the crossing corners, for `make crossings` |
| `scripts/vmax.tcl` | the largest \|Vgs\|, \|Vds\| and \|Vgd\| of every sg13_hv device over a run (`vmax_v`), and each device's largest \|Vgb\| with its \|Vgs\| and gate drive then (`vgb_max_v`, a report that no row judges) |
| `scripts/crossings.tcl` | runs the block benches at the crossing corners and writes doc/crossings.md |
| `scripts/merge_fingers.tcl` | merges the extraction's parallel MOS fingers and series resistor bars into one instance each |
| `scripts/reduce_caps.tcl` | combines the extraction's parasitic capacitors per pair of nets, and moves coupling below 0.1 fF to VSS |
| `scripts/plot_layout.tcl` | draws a GDS's top cell to a PNG in Magic (`make plot`) |
| `scripts/model.tcl` | the model's command benches: parameters from block runs, the model in Icarus, the comparison |
| `scripts/plots.tcl` | the datasheet's plots from fresh ngspice runs (`make plots`) |
| `model/` | the real-number model, its trip-ramp bench, its self-checking bench, its reset test and its start test |
| `signoff/` | the configurations (`milldam_guard.toml`, the whole circuit, kind models; `pass_stack.toml`, the drawn stack alone, kind analog), the locked limits and the list of open items |
| `tests/` | the worst-device-voltage script's tests and cases, and `tests/faults/`, the planted faults that `signoff run` applies to a copy (a share-ladder segment drawn long, caught by stress_sweep at 3.94 V; a selector on the wrong well, caught by LVS) |
| `doc/` | the datasheet and its plots, the design review, the design failures met and their fixes, the block benches at the crossing corners |

## Simulation settings

Every bench runs with gear integration of order 2, `reltol=1e-4` and `trtol=1`, and no conductance from every node to ground. With ngspice's default `trtol` of 7 a step of tens of nanoseconds lands on a logic edge of a nanosecond, the Newton iteration diverges, a kit model returns NaN at the wild iterate, and no shorter step recovers; `trtol=1` is the tighter step control that follows each edge (doc/failures.md). The reverse rows start from an operating point at -5 V that holds the unpowered control path at 0 V, then run for 20 us: with VCTL below VSS every control node sees only leakage, and a DC solution is singular there. Pin ramps below 0 V cannot run in ngspice 45 on the kit's ddnwpsub: it integrates a diode's forward sidewall charge with the bottom junction's continuation constant, so the charge steps where a well passes half its sidewall potential (0.255 V at 27 C) and every step across it is rejected. Every well junction of the top level is therefore a `well_junction`. `spice/well_junction.spice` wraps the kit's ddnwpsub unchanged and is what you use in a chip netlist; `spice/well_junction_ngspice45.spice` carries the same four junctions with each sidewall capacitance on bottom parameters, and only the benches that take the pin below VSS include it. Include one of the two before `spice/milldam_guard.spice`.

Each bench caps its own step in its tran line, from 10 ns (dip, step_noload, reverse_fall_held and the block benches) to 50 ns. A bench's cap is the longest at which it ran through its logic edges at every corner and sample with unchanged figures; where a longer one stopped, doc/failures.md records where. trip and stress_sweep keep 50 ns and carry a breakpoint every 100 ns on the same straight power-up ramp from 6 to 10 us, so ngspice takes short steps through the undervoltage and ready edges alone. The benches with the vmax post step save every node voltage and source current but not the compact models' internal nodes (`save nointernals`), and the post step removes the raw file once it has printed its figures, so a whole run does not fill the disk; a run that fails keeps its raw file for you to read.
