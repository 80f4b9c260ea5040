# Block benches at the crossing corners

scripts/crossings.tcl generated this file from its runs of 2026-12-23 (`make crossings`). It ran each block's own bench once at each crossing corner with

    signoff sim crossings/milldam_guard.crossings.toml BENCH --corner CORNER --out build/crossings/BENCH_CORNER

Every figure below is from the schematic (xschem netlists of the leaf blocks), from that bench at that corner on 2026-12-23. Run `make crossings` to run them again and rewrite this file. Sign-off itself is judged only at the four corners of signoff/milldam_guard.toml; these runs show you how each block fares where the specification's ranges cross.

| Crossing | Conditions |
|---|---|
| slow_cold | ss MOS, 3.0 V, -40 C, R and C wcs |
| fast_hot_3v0 | ff MOS, 3.0 V, 125 C, R and C bcs |
| ss_cold_bcs | ss MOS, 3.0 V, -40 C, R and C bcs |
| ss_bcs | ss MOS, 3.0 V, 27 C, R and C bcs |
| ff_wcs | ff MOS, 3.6 V, 27 C, R and C wcs |

## pass_stack

Bench `stack_drop` (benches/stack_drop.sp): pass_stack alone, CON, BOOST, PUON and DISON held at their on-state levels through the driver's output resistances, VCTL and VBN from ctl_clamp and bias, 10 mA and 100 pF on the rail; drop and each device's share at the corner's supply. Schematic, 2026-12-23.

| Crossing | drop_mv | vsd_p1_mv | vsd_p2_mv | vsd_p3_mv | Result |
|---|---|---|---|---|---|
| budget | at most 200 mV (the stack_drop row) | none | none | none | |
| slow_cold | 66.333 | 22.614 | 21.924 | 21.795 | pass |
| fast_hot_3v0 | 92.481 | 30.222 | 31.219 | 31.04 | pass |
| ss_cold_bcs | 65.579 | 23.421 | 21.462 | 20.696 | pass |
| ss_bcs | 77.088 | 26.349 | 25.901 | 24.837 | pass |
| ff_wcs | 77.233 | 24.527 | 26.569 | 26.137 | pass |

## gate_driver

Bench `driver_delay` (benches/driver_delay.sp): gate_driver fed by the comparator, whose input steps 100 mV either side of VREF through the divider's 112 kOhm; the pass stack's gates and 1 pF on FLAG as loads; each delay from the comparator output crossing half of VCTL, and the boost after the release. Schematic, 2026-12-23.

| Crossing | con_off_ns | flag_on_ns | con_on_ns | flag_off_ns | boost_us | Result |
|---|---|---|---|---|---|---|
| budget | at most 400 ns, the whole trip-to-cut budget | none | none | none | none | |
| slow_cold | 1.26 | 363.95 | 1.42 | 128.38 | 6.3729 | pass |
| fast_hot_3v0 | 1.91 | 447.63 | 2.02 | 209.66 | 2.4412 | pass |
| ss_cold_bcs | 1.05 | 261.58 | 1.24 | 98.15 | 4.0896 | pass |
| ss_bcs | 1.37 | 332.06 | 1.54 | 141.13 | 3.5143 | pass |
| ff_wcs | 1.25 | 378.42 | 1.51 | 157.95 | 5.3345 | pass |

## ctl_clamp

Bench `clamp_vctl` (benches/clamp_vctl.sp): ctl_clamp with the whole control path and the pass stack's gates and VCTL string as loads; VCTL averaged at the corner's supply, at 3.0 V and at 8 V on the pin. Schematic, 2026-12-23.

| Crossing | vctl_vdd_v | vctl_3v0_v | vctl_8v0_v | Result |
|---|---|---|---|---|
| budget | 1.6 to 2.85 V, the headroom of the blocks it feeds | 1.6 to 2.85 V, the headroom of the blocks it feeds | 1.6 to 2.85 V, the headroom of the blocks it feeds | |
| slow_cold | 1.9545 | 1.9545 | 2.6775 | pass |
| fast_hot_3v0 | 1.616 | 1.616 | 2.3901 | pass |
| ss_cold_bcs | 2.0756 | 2.0756 | 2.8358 | pass |
| ss_bcs | 1.9984 | 1.9984 | 2.7983 | pass |
| ff_wcs | 1.8135 | 1.6815 | 2.2547 | pass |

## bias

Bench `bias_unit` (benches/bias_unit.sp): bias on ctl_clamp, with the control path and the pass stack's sinks on VBN and VBP; one unit sink read through a PMOS diode at the end of a 10 us ramp, and the start time from VCTL reaching 1.9 V. Schematic, 2026-12-23.

| Crossing | unit_ua | start_us | vbn_v | vctl_v | Result |
|---|---|---|---|---|---|
| budget | 1 uA +-50% | at most 2 us after VCTL reaches 1.9 V | none | none | |
| slow_cold | 0.60304 | 0 | 0.82367 | 1.886 | pass |
| fast_hot_3v0 | 1.1112 | 0 | 0.6868 | 1.5959 | pass |
| ss_cold_bcs | 0.82887 | 0 | 0.8542 | 2.0287 | pass |
| ss_bcs | 0.94405 | 0 | 0.82897 | 1.9635 | pass |
| ff_wcs | 0.66966 | 0 | 0.69127 | 1.7976 | pass |

## divider

Bench `divider_ratio` (benches/divider_ratio.sp): divider with the comparator on its tap and driving its hysteresis switch, at the corner's supply; VREF moved to 0.6 V to raise the comparator output; straps tied through 1 Ohm; each ratio referred to the pin at VREF. Schematic, 2026-12-23.

| Crossing | ratio_mid | ratio_hyst | ratio_trim0 | ratio_trim1 | ratio_both | trip_mid_v | hyst_mv | shift_trim0_mv | shift_trim1_mv | shift_both_mv | cmp_ok | Result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| budget | none | none | none | none | none | 3.72 to 3.92 V (trip_rise) | 50 to 100 mV (hysteresis) | 20 to 60 mV (trim0_shift) | -100 to -60 mV (trim1_shift) | -60 to -20 mV (trim_both_shift) | 1: the comparator output was low, then high | |
| slow_cold | 0.31393 | 0.31995 | 0.31095 | 0.32043 | 0.31752 | 3.8194 | 71.923 | 36.591 | -77.513 | -43.273 | 1 | pass |
| fast_hot_3v0 | 0.31452 | 0.32026 | 0.31178 | 0.32073 | 0.31806 | 3.8076 | 68.22 | 33.413 | -73.711 | -42.323 | 1 | pass |
| ss_cold_bcs | 0.314 | 0.32003 | 0.31106 | 0.32054 | 0.31758 | 3.8163 | 71.824 | 36.057 | -77.829 | -42.991 | 1 | pass |
| ss_bcs | 0.31418 | 0.3201 | 0.31128 | 0.32058 | 0.31774 | 3.8133 | 70.511 | 35.526 | -76.069 | -42.699 | 1 | pass |
| ff_wcs | 0.31401 | 0.32001 | 0.31105 | 0.32046 | 0.31757 | 3.8178 | 71.51 | 36.355 | -76.853 | -42.734 | 1 | pass |

## comparator

Bench `comparator_delay` (benches/comparator_delay.sp): comparator fed by the divider and loaded by it and the gate driver; the pin ramped at 10 mV/us through the trip and back, then stepped 0.4 V in 20 ns; offset is the tap less VREF where the output crosses half of VCTL, delay is from the tap crossing VREF. Schematic, 2026-12-23.

| Crossing | offset_rise_mv | offset_fall_mv | hyst_in_mv | delay_ns | Result |
|---|---|---|---|---|---|
| budget | within 10 mV | within 10 mV | none | at most 150 ns | |
| slow_cold | 0.524 | -1.7267 | 24.239 | 49.45 | pass |
| fast_hot_3v0 | 0.035929 | -1.7606 | 23.215 | 31.32 | pass |
| ss_cold_bcs | 0.33837 | -1.2416 | 23.185 | 38.48 | pass |
| ss_bcs | 0.32514 | -1.2748 | 22.846 | 37.32 | pass |
| ff_wcs | 0.50146 | -2.0048 | 23.715 | 41.69 | pass |

## Failures and stopped runs

None: every figure with a budget met it at every crossing, from the schematic on 2026-12-23.
