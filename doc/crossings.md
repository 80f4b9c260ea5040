# Block benches at the crossing corners

scripts/crossings.tcl generated this file from its runs of 2026-12-23 (`make crossings`). It ran each block's own bench once at each crossing corner with

    signoff sim crossings/milldam_guard.crossings.toml BENCH --corner CORNER --out build/crossings/BENCH_CORNER

Every figure below is from the schematic (xschem netlists of the leaf blocks), from that bench at that corner on 2026-12-23. Run `make crossings` to run them again and rewrite this file. Sign-off itself is judged only at the four corners of signoff/milldam_guard.toml; these runs show you how each block fares where the specification's ranges cross.

| Crossing | Conditions |
|---|---|
| slow_cold | ss MOS, 3.0 V, -40 C, R and C wcs |
| fast_hot_3v0 | ff MOS, 3.0 V, 125 C, R and C bcs |
| ss_bcs | ss MOS, 3.0 V, 27 C, R and C bcs |
| ff_wcs | ff MOS, 3.6 V, 27 C, R and C wcs |

## pass_stack

Bench `stack_drop` (benches/stack_drop.sp): pass_stack alone, CON, BOOST, PUON and DISON held at their on-state levels through the driver's output resistances, VCTL and VBN from ctl_clamp and bias, 10 mA and 100 pF on the rail; drop and each device's share at the corner's supply. Schematic, 2026-12-23.

| Crossing | drop_mv | vsd_p1_mv | vsd_p2_mv | vsd_p3_mv | Result |
|---|---|---|---|---|---|
| budget | at most 200 mV (the stack_drop row) | none | none | none | |
| slow_cold | 66.173 | 22.95 | 21.702 | 21.521 | pass |
| fast_hot_3v0 | 92.145 | 30.104 | 31.107 | 30.934 | pass |
| ss_bcs | 77.657 | 26.843 | 26.08 | 24.733 | pass |
| ff_wcs | 77.581 | 24.379 | 26.663 | 26.538 | pass |

## gate_driver

Bench `driver_delay` (benches/driver_delay.sp): gate_driver fed by the comparator, whose input steps 100 mV either side of VREF through the divider's 112 kOhm; the pass stack's gates and 1 pF on FLAG as loads; each delay from the comparator output crossing half of VCTL, and the boost after the release. Schematic, 2026-12-23.

| Crossing | con_off_ns | flag_on_ns | con_on_ns | flag_off_ns | boost_us | Result |
|---|---|---|---|---|---|---|
| budget | at most 400 ns, the whole trip-to-cut budget | none | none | none | none | |
| slow_cold | 1.24 | 364.23 | 1.41 | 128.74 | 6.3863 | pass |
| fast_hot_3v0 | 1.86 | 437.8 | 1.97 | 205.64 | 2.4641 | pass |
| ss_bcs | 1.36 | 330.06 | 1.52 | 140.9 | 3.5287 | pass |
| ff_wcs | 1.23 | 373.19 | 1.48 | 156.32 | 5.3724 | pass |

## ctl_clamp

Bench `clamp_vctl` (benches/clamp_vctl.sp): ctl_clamp with the whole control path and the pass stack's gates and VCTL string as loads; VCTL averaged at the corner's supply, at 3.0 V and at 8 V on the pin. Schematic, 2026-12-23.

| Crossing | vctl_vdd_v | vctl_3v0_v | vctl_8v0_v | Result |
|---|---|---|---|---|
| budget | 1.8 to 2.8 V | 1.8 to 2.8 V | 1.8 to 2.8 V | |
| slow_cold | 1.9614 | 1.9614 | 2.713 | pass |
| fast_hot_3v0 | 1.6389 (fail) | 1.6389 (fail) | 2.4538 | fail |
| ss_bcs | 2.0116 | 2.0116 | 2.849 (fail) | fail |
| ff_wcs | 1.8323 | 1.6951 (fail) | 2.2961 | fail |

## bias

Bench `bias_unit` (benches/bias_unit.sp): bias on ctl_clamp, with the control path and the pass stack's sinks on VBN and VBP; one unit sink read through a PMOS diode at the end of a 10 us ramp, and the start time from VCTL reaching 1.9 V. Schematic, 2026-12-23.

| Crossing | unit_ua | start_us | vbn_v | vctl_v | Result |
|---|---|---|---|---|---|
| budget | 1 uA +-50% | at most 2 us after VCTL reaches 1.9 V | none | none | |
| slow_cold | 0.60335 | 0 | 0.8237 | 1.8918 | pass |
| fast_hot_3v0 | 1.1128 | 0 | 0.68693 | 1.6179 | pass |
| ss_bcs | 0.9448 | 0 | 0.82903 | 1.9755 | pass |
| ff_wcs | 0.67051 | 0 | 0.69135 | 1.8157 | pass |

## divider

Bench `divider_ratio` (benches/divider_ratio.sp): divider with the comparator on its tap and driving its hysteresis switch, at the corner's supply; VREF moved to 0.6 V to raise the comparator output; straps tied through 1 Ohm; each ratio referred to the pin at VREF. Schematic, 2026-12-23.

| Crossing | ratio_mid | ratio_hyst | ratio_trim0 | ratio_trim1 | ratio_both | trip_mid_v | hyst_mv | shift_trim0_mv | shift_trim1_mv | shift_both_mv | cmp_ok | Result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| budget | none | none | none | none | none | 3.72 to 3.92 V (trip_rise) | 50 to 100 mV (hysteresis) | 20 to 60 mV (trim0_shift) | -100 to -60 mV (trim1_shift) | -60 to -20 mV (trim_both_shift) | 1: the comparator output was low, then high | |
| slow_cold | 0.31396 | 0.31999 | 0.31099 | 0.32047 | 0.31757 | 3.8197 | 71.992 | 36.541 | -77.629 | -43.364 | 1 | pass |
| fast_hot_3v0 | 0.31455 | 0.32028 | 0.3118 | 0.32077 | 0.31808 | 3.8093 | 68.244 | 33.523 | -73.842 | -42.345 | 1 | pass |
| ss_bcs | 0.31423 | 0.32015 | 0.31132 | 0.32062 | 0.31779 | 3.8143 | 70.568 | 35.555 | -76.126 | -42.728 | 1 | pass |
| ff_wcs | 0.31404 | 0.32003 | 0.31108 | 0.3205 | 0.3176 | 3.8184 | 71.457 | 36.358 | -76.929 | -42.779 | 1 | pass |

## comparator

Bench `comparator_delay` (benches/comparator_delay.sp): comparator fed by the divider and loaded by it and the gate driver; the pin ramped at 10 mV/us through the trip and back, then stepped 0.4 V in 20 ns; offset is the tap less VREF where the output crosses half of VCTL, delay is from the tap crossing VREF. Schematic, 2026-12-23.

| Crossing | offset_rise_mv | offset_fall_mv | hyst_in_mv | delay_ns | Result |
|---|---|---|---|---|---|
| budget | within 10 mV | within 10 mV | none | at most 150 ns | |
| slow_cold | 0.88376 | -1.3407 | 23.311 | 46.25 | pass |
| fast_hot_3v0 | 0.50934 | -0.94424 | 22.159 | 29.46 | pass |
| ss_bcs | 0.62777 | -1.1869 | 22.808 | 36.42 | pass |
| ff_wcs | 0.86147 | -1.1026 | 22.956 | 37.44 | pass |

## Failures and stopped runs

Each line is one figure outside its budget, or one run that stopped or printed nothing, from the schematic on 2026-12-23.

- ctl_clamp at fast_hot_3v0: vctl_vdd_v = 1.6389, budget 1.8 to 2.8 V
- ctl_clamp at fast_hot_3v0: vctl_3v0_v = 1.6389, budget 1.8 to 2.8 V
- ctl_clamp at ss_bcs: vctl_8v0_v = 2.849, budget 1.8 to 2.8 V
- ctl_clamp at ff_wcs: vctl_3v0_v = 1.6951, budget 1.8 to 2.8 V
