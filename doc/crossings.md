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
| slow_cold | 66.623 | 23.401 | 21.701 | 21.52 | pass |
| fast_hot_3v0 | 92.154 | 30.116 | 31.106 | 30.932 | pass |
| ss_bcs | 78.33 | 27.511 | 26.087 | 24.731 | pass |
| ff_wcs | 77.543 | 24.349 | 26.659 | 26.535 | pass |

## gate_driver

Bench `driver_delay` (benches/driver_delay.sp): gate_driver fed by the comparator, whose input steps 100 mV either side of VREF through the divider's 112 kOhm; the pass stack's gates and 1 pF on FLAG as loads; each delay from the comparator output crossing half of VCTL, and the boost after the release. Schematic, 2026-12-23.

| Crossing | con_off_ns | flag_on_ns | con_on_ns | flag_off_ns | boost_us | Result |
|---|---|---|---|---|---|---|
| budget | at most 400 ns, the whole trip-to-cut budget | none | none | none | none | |
| slow_cold | 0.99 | 298.05 | 1.21 | 112.43 | 6.8076 | pass |
| fast_hot_3v0 | 1.74 | 405.23 | 1.89 | 189.93 | 2.546 | pass |
| ss_bcs | 1.23 | 296.26 | 1.45 | 128.65 | 3.6677 | pass |
| ff_wcs | 1.13 | 349.27 | 1.38 | 146.41 | 5.4975 | pass |

## ctl_clamp

Bench `clamp_vctl` (benches/clamp_vctl.sp): ctl_clamp with the whole control path and the pass stack's gates and VCTL string as loads; VCTL averaged at the corner's supply, at 3.0 V and at 8 V on the pin. Schematic, 2026-12-23.

| Crossing | vctl_vdd_v | vctl_3v0_v | vctl_8v0_v | Result |
|---|---|---|---|---|
| budget | 1.8 to 2.8 V | 1.8 to 2.8 V | 1.8 to 2.8 V | |
| slow_cold | 2.1545 | 2.1545 | 2.7383 | pass |
| fast_hot_3v0 | 1.7195 (fail) | 1.7195 (fail) | 2.4855 | fail |
| ss_bcs | 2.1319 | 2.1319 | 2.8785 (fail) | fail |
| ff_wcs | 1.8941 | 1.7842 (fail) | 2.3211 | fail |

## bias

Bench `bias_unit` (benches/bias_unit.sp): bias on ctl_clamp, with the control path and the pass stack's sinks on VBN and VBP; one unit sink read through a PMOS diode at the end of a 10 us ramp, and the start time from VCTL reaching 1.9 V. Schematic, 2026-12-23.

| Crossing | unit_ua | start_us | vbn_v | vctl_v | Result |
|---|---|---|---|---|---|
| budget | 1 uA +-50% | at most 2 us after VCTL reaches 1.9 V | none | none | |
| slow_cold | 0.61436 | 0 | 0.82468 | 2.1189 | pass |
| fast_hot_3v0 | 1.1186 | 0 | 0.68741 | 1.701 | pass |
| ss_bcs | 0.95257 | 0 | 0.82962 | 2.1058 | pass |
| ff_wcs | 0.67346 | 0 | 0.69161 | 1.8802 | pass |

## divider

Bench `divider_ratio` (benches/divider_ratio.sp): divider with the comparator on its tap and driving its hysteresis switch, at the corner's supply; VREF moved to 0.6 V to raise the comparator output; straps tied through 1 Ohm; each ratio referred to the pin at VREF. Schematic, 2026-12-23.

| Crossing | ratio_mid | ratio_hyst | ratio_trim0 | ratio_trim1 | ratio_both | trip_mid_v | hyst_mv | shift_trim0_mv | shift_trim1_mv | shift_both_mv | cmp_ok | Result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| budget | none | none | none | none | none | 3.72 to 3.92 V (trip_rise) | 50 to 100 mV (hysteresis) | 20 to 60 mV (trim0_shift) | -100 to -60 mV (trim1_shift) | -60 to -20 mV (trim_both_shift) | 1: the comparator output was low, then high | |
| slow_cold | 0.31391 | 0.31998 | 0.31089 | 0.32044 | 0.31749 | 3.8227 | 72.47 | 37.147 | -77.936 | -43.078 | 1 | pass |
| fast_hot_3v0 | 0.31449 | 0.32026 | 0.31172 | 0.32073 | 0.31802 | 3.8157 | 68.735 | 33.92 | -74.296 | -42.414 | 1 | pass |
| ss_bcs | 0.31418 | 0.32013 | 0.31126 | 0.3206 | 0.31773 | 3.8194 | 70.977 | 35.917 | -76.46 | -42.703 | 1 | pass |
| ff_wcs | 0.31402 | 0.32002 | 0.31105 | 0.32049 | 0.31758 | 3.8214 | 71.659 | 36.526 | -77.112 | -42.796 | 1 | pass |

## comparator

Bench `comparator_delay` (benches/comparator_delay.sp): comparator fed by the divider and loaded by it and the gate driver; the pin ramped at 10 mV/us through the trip and back, then stepped 0.4 V in 20 ns; offset is the tap less VREF where the output crosses half of VCTL, delay is from the tap crossing VREF. Schematic, 2026-12-23.

| Crossing | offset_rise_mv | offset_fall_mv | hyst_in_mv | delay_ns | Result |
|---|---|---|---|---|---|
| budget | within 10 mV | within 10 mV | none | at most 150 ns | |
| slow_cold | 0.93793 | -1.2042 | 23.307 | 44.96 | pass |
| fast_hot_3v0 | 0.59386 | -0.83779 | 22.255 | 30.07 | pass |
| ss_bcs | 0.68226 | -1.0567 | 22.871 | 35.78 | pass |
| ff_wcs | 0.91374 | -0.98999 | 22.989 | 38.06 | pass |

## Failures and stopped runs

Each line is one figure outside its budget, or one run that stopped or printed nothing, from the schematic on 2026-12-23.

- ctl_clamp at fast_hot_3v0: vctl_vdd_v = 1.7195, budget 1.8 to 2.8 V
- ctl_clamp at fast_hot_3v0: vctl_3v0_v = 1.7195, budget 1.8 to 2.8 V
- ctl_clamp at ss_bcs: vctl_8v0_v = 2.8785, budget 1.8 to 2.8 V
- ctl_clamp at ff_wcs: vctl_3v0_v = 1.7842, budget 1.8 to 2.8 V
