# milldam-guard

milldam-guard is a supply protection switch for a power-management chip on IHP SG13G2. It passes an external supply of 3.0 to 3.6 V on the pin VPIN to an internal rail VRAIL at 10 mA with little drop, blocks +8 V and -5 V on the pin, and raises FLAG while it blocks an overvoltage. It uses only sg13_hv MOS, the kit's rhigh and rppd resistors, cap_cmim and the kit's diodes.

Three sg13_hv PMOS pass devices in series share the blocked voltage. A rhigh share ladder holds their midpoints N1 and N2 at thirds when the stack is off, each device's gate and n-well follow the higher of its two terminals through cross-coupled PMOS selectors, and every junction path to the substrate is limited by series rppd or blocked by a PMOS diode under reverse supply. When the switch is on, stacked NMOS pull-downs lower the gates, but never below a clamp referenced to the device's upper terminal, so no gate sees more than the sg13_hv limit. A hold string hung from P1's gate keeps the gates of P2 and P3 at fractions of the pin while the rail collapses after a trip, so the three devices share the pin at every instant.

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
| VREF | analog in | 1.20 V trip reference; it must lead the pin at power-up (at least 0.6 times VPIN until 1.2 V) |
| TRIM0, TRIM1 | static in | trip straps, pulled up to VCTL inside; both open is the mid code |
| FLAG | out | 0 to VCTL: high while the switch blocks an overvoltage |

Tying TRIM0 to VSS raises the trip by one step of about 40 mV, tying TRIM1 lowers it by two steps, and tying both lowers it by one. The straps are static.

## Results

Every figure below is from the schematic (xschem netlists of the six leaf blocks under the hand-written top level), from runs of `signoff sim signoff/milldam_guard.toml BENCH --corner C` made on 2026-12-22, one for each bench at each of the four corners (tt, slow_hot, slow_cold, fast_hot; trip with its 10 mismatch samples at each). "Worst" is the worst value over the corners the row names; nothing here is from an extracted layout, since none is drawn yet. CI's `signoff run` judges the same rows again.

| Row | Limit | Worst (schematic) | Where | Status |
|---|---|---|---|---|
| function_typical: pass, block and flag 5 V, pass again | 1 | 1 | tt | met |
| function | 1 | 1 at every corner | all | met |
| drop at 3.0 V, 10 mA | at most 200 mV (stretch 120) | 105.4 mV | slow_hot | met, stretch met |
| stress_sweep: 0 to 8 V | at most 3.0 V | 2.738 V | slow_cold | met |
| stress_reverse: -5 V, rail at 0 V and 3.3 V | at most 3.0 V | 2.931 V | slow_cold | met in signoff sim; open in signoff run (tool:, see below) |
| stress_step: supply to 8 V in 10 us | at most 3.0 V | 2.769 V | slow_hot | met |
| reverse_current_rail0 | at most 1.0 mA (stretch 0.3) | 0.306 mA | fast_hot | met; stretch missed at fast_hot only |
| reverse_current_rail33 | at most 1.0 mA (stretch 0.3) | 0.382 mA | fast_hot | met; stretch missed at fast_hot only |
| trip_rise | 3.72 to 3.92 V | 3.821 to 3.828 V | all | met |
| trip_rise_mismatch, 10 samples | 3.72 to 3.92 V | 3.805 to 3.833 V | fast_hot, slow_cold | met |
| hysteresis | 50 to 100 mV | 74.7 to 79.8 mV | all | met |
| hysteresis_mismatch, 10 samples | 50 to 100 mV | 74.3 to 80.6 mV | all | met |
| rail_peak in the step | at most 4.1 V | 3.825 V | slow_cold | met |
| powerup_fast rail and FLAG | at most 20 us | 0 us, 0 us | all | met |
| powerup_slow rail and FLAG | at most 20 us | 0 us, 0 us | all | met |
| control_current | at most 40 uA at tt | 32.8 uA | tt | met (57.2 uA at fast_hot, which the row does not judge) |
| bias_startup | 1 | 1 | all | met |
| model_trip, model_bench, model_reset | | not built | | open |
| hotplug_stress (project) | at most 3.0 V | 2.919 V | slow_hot | met |
| hotplug_rail_peak (project) | at most 4.1 V | 3.799 V | fast_hot | met |
| step_noload_stress (project) | at most 3.0 V | 2.763 V | slow_hot | met |
| step_noload_rail_peak (project) | at most 4.1 V | 3.914 V | slow_cold | met |
| backfeed_current (project) | at most 1.0 mA | 0.107 mA | fast_hot | met |
| backfeed_stress (project) | at most 3.0 V | 2.419 V | fast_hot | met |
| release_stress (project) | at most 3.0 V | 2.561 V | slow_cold | met |
| release_rail (project) | at most 20 us | 3.03 us | slow_cold | met |
| trim0_shift (project) | 20 to 60 mV | 34.7 to 37.6 mV | all | met |
| trim1_shift (project) | -100 to -60 mV | -78.1 to -75.1 mV | all | met |
| trim_both_shift (project) | -60 to -20 mV | -42.9 to -42.6 mV | all | met |
| reverse_fixed_stress, _rail0, _rail33 (project) | as the locked reverse rows | 2.931 V, 0.306 mA, 0.382 mA | slow_cold, fast_hot | met |
| comparator_delay (project) | at most 150 ns | 44.96 ns (comparator_delay, 2026-12-23) | slow_cold | met |

The locked reverse rows (stress_reverse, reverse_current_rail0, reverse_current_rail33) hold the pin at -5 V and the rail at fixed levels at every corner, so their deck has no supply that follows the corner's vdd. signoff then asks the row for a reason, which a locked row cannot take from the project, so `signoff run` cannot judge them; they stand in `signoff/pending` with a reason that starts with 'tool:', and the project rows reverse_fixed_* judge the same figures against the same limits. Everything else that is open is listed in `signoff/pending`, which CI prints.

## Using it

You need the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), xschem, ngspice 45, Tcl 8.6, make, and the sign-off tool `signoff`, which judges every row of the specification. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

Run the main bench (the whole function at the typical corner):

    make sim

Run the tests (the netlists, then the worst-device-voltage script's tests):

    make netlist test

Run each leaf block's own bench once at each crossing corner that the specification's ranges allow (slow and cold, fast and hot at 3.0 V, slow transistors with bcs passives, fast transistors with wcs passives), two at a time, and rewrite doc/crossings.md with the figures and every failure:

    make crossings

The crossing corners live in `crossings/milldam_guard.crossings.toml`, which includes the sign-off configuration and adds them, so CI never judges a row there.

`.ci/run` installs what is missing, builds the netlists, runs the tests, runs `signoff run` on each configuration in `signoff/`, prints `signoff/pending`, and ends with a line of passed and failed steps.

## Layout of the sources

| Path | Contents |
|---|---|
| `xschem/` | the six leaf blocks as xschem schematics: pass_stack, gate_driver, ctl_clamp, bias, divider, comparator |
| `spice/milldam_guard.spice` | the top level, with the n-well diodes of the stack and the estimated wire loads |
| `benches/` | one ngspice deck for each row of the specification and of the project's own rows, and one for each leaf block alone with its neighbours as loads (stack_drop, driver_delay, clamp_vctl, bias_unit, divider_ratio, comparator_delay) |
| `crossings/` | the configuration with the crossing corners, for `make crossings` |
| `scripts/vmax.tcl` | the largest \|Vgs\|, \|Vds\| and \|Vgd\| of every sg13_hv device over a run |
| `scripts/crossings.tcl` | runs the block benches at the crossing corners and writes doc/crossings.md |
| `signoff/` | the configuration, the locked limits and the list of open items |
| `doc/` | the design review, the design failures met and their fixes, the block benches at the crossing corners |

## Simulation settings

Every bench runs with backward Euler (`method=gear maxord=1`), `reltol=1e-4` and 1 nS from every node to ground. With higher orders ngspice 45 stops with "timestep too small" where a slow analog node crosses a logic threshold. Reverse-supply rows start from an operating point at -5 V: ngspice 45 cannot integrate the kit's n-well diode (ddnwpsub) through 0.255 V of forward bias, so negative ramps of the pin cannot be simulated (doc/failures.md).
