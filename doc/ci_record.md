# Record of one CI run

Written by scripts/ci_record.py from the build folder of one whole `.ci/run` in a clean clone of commit 360bb4c. Each table is signoff's own report of that run (build/signoff/NAME/report.json).

make test took 759 s wall (12.7 min) and 4826 s of CPU (80.4 CPU-minutes, user and system, children included).

Verdicts as printed:

- `SIGNOFF OPEN pawphase (not signed off): 2 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals`
- `SIGNOFF PASS pps_stage_16m: 6 passed; not applicable: lef, rebuilt, goals`
- `SIGNOFF PASS pps_stage_30m: 5 passed; not applicable: lef, rebuilt, goals, faults`
- `SIGNOFF PASS pps_stage_5m: 5 passed; not applicable: lef, rebuilt, goals, faults`
- `SIGNOFF PASS pps_stage_8m5: 5 passed; not applicable: lef, rebuilt, goals, faults`

## pawphase

Verdict: OPEN.

| Check | Status | Item | Text |
|---|---|---|---|
| lock | pass | files | 0 of 5 locked files are missing or changed |
| lock | pass | limits | 0 locked limits files of this name are not included |
| logic | n/a |  | no Liberty is given, and [[spec]] rows judge the model: a transistor-level analog filter with no timing arcs; its specification rows judge it |
| liberty | n/a |  | no Liberty is given, and [[spec]] rows judge the model: a transistor-level analog filter with no timing arcs; its specification rows judge it |
| arcs | n/a |  | no Liberty is given, and [[spec]] rows judge the model: a transistor-level analog filter with no timing arcs; its specification rows judge it |
| reference | n/a |  | no Liberty is given, and [[spec]] rows judge the model: a transistor-level analog filter with no timing arcs; its specification rows judge it |
| spec | pass | func_typ | 44.7297 dB (at least 36) at tt |
| spec | pass | func | 42.7365 dB (at least 36) at slow_cold; 3 values from 42.736 to 44.73 |
| spec | pass | irr | 42.6121 dB (at least 36) at tt; 3 values from 42.612 to 43.473 |
| spec | pass | irr_mismatch | 41.6964 dB (at least 30) at tt sample 29; 30 values from 41.696 to 59.333 |
| spec | pass | gain | 5.17251 dB (at least 3, at most 9) at fast_hot; 3 values from 5.1725 to 6.6079 |
| spec | pass | ripple_1mhz | 41.877 dB (at least 40) at tt sample 29; 30 values from 41.877 to 64.961 |
| spec | pass | ripple_20mhz | 35.0544 dB (at least 30) at tt sample 15; 30 values from 35.054 to 54.05 |
| spec | pass | startup_settle | 5.3203 us (at most 10) at slow_cold; 3 values from 0.9325 to 5.3203 |
| spec | pass | startup_nonzero | 20.6232 uA (at least 10) at slow_cold; 3 values from 20.623 to 44.838 |
| spec | pass | testpin | 0.0787626 % (at most 3) at slow_cold; 3 values from 0.012726 to 0.078763 |
| spec | pass | idd | 1.97521 mA (at most 2.5) at tt |
| spec | pass | model_irr26 | 0.275741 dB (at most 2) at tt; 3 values from 0.20336 to 0.27574 |
| spec | pass | logic_bench | 0 (at most 0) at tt |
| spec | pass | logic_reset | 0 (at most 0) at tt |
| spec | pass | flow_setup | 57.18 ns (at least 0) at tt |
| spec | pass | flow_hold | 0.096 ns (at least 0) at tt |
| spec | pass | flow_violations | 0 (at most 0) at tt |
| spec | pass | func_narrow | 43.7907 dB (at least 36) at tt; 3 values from 43.791 to 44.381 |
| spec | pass | irr_narrow | 42.7174 dB (at least 36) at tt; 3 values from 42.717 to 44.433 |
| spec | pass | gain_narrow | 4.76886 dB (at least 3, at most 9) at fast_hot; 3 values from 4.7689 to 6.5698 |
| spec | pass | irr_mismatch_narrow | 39.2231 dB (at least 30) at tt sample 21; 30 values from 39.223 to 75.111 |
| spec | pass | ripple_1mhz_narrow | 41.0214 dB (at least 40) at tt narrow=1 sample 29; 30 values from 41.021 to 60.594 |
| spec | fail | ripple_20mhz_narrow | 27.3395 dB (at least 30) at tt narrow=1 sample 15; 30 values from 27.34 to 48.277, 5 outside |
| spec | pass | idd_narrow | 0.744743 mA (at most 1) at tt narrow=1 |
| spec | pass | headroom_tail_narrow | 0.0678162 V (at least 0.04) at slow_cold narrow=1 vdd=1.14; 9 values from 0.067816 to 0.08386 |
| spec | pass | headroom_device_narrow | 0.304104 V (at least 0.06) at fast_hot narrow=1 vdd=1.14; 9 values from 0.3041 to 0.44689 |
| spec | pass | ripple_tran_agree_1mhz | 0.504399 dB (at most 1) at tt sample 2; 2 values from 0.28359 to 0.5044 |
| spec | pass | ripple_tran_agree_20mhz | 0.248964 dB (at most 1) at tt sample 2; 2 values from 0.086583 to 0.24896 |
| spec | pass | startup_narrow_settle | 6.2894 us (at most 10) at slow_cold; 3 values from 0.77125 to 6.2894 |
| spec | pass | startup_narrow_nonzero | 7.7919 uA (at least 3.75) at slow_cold; 3 values from 7.7919 to 16.129 |
| spec | pass | mode_return | 0.0583242 % (at most 1) at tt; 3 values from 4.9894e-05 to 0.058324 |
| spec | pass | mode_settle | 5.49455 us (at most 10) at slow_cold; 3 values from 2.6008 to 5.4946 |
| spec | pass | mode_nonzero | 7.74259 uA (at least 3.75) at slow_cold; 3 values from 7.7426 to 15.431 |
| spec | pass | testpin_narrow | 0.0330281 % (at most 3) at tt; 3 values from 0.010869 to 0.033028 |
| spec | pass | model_irr13_narrow | 1.08012 dB (at most 2) at fast_hot; 3 values from 0.85037 to 1.0801 |
| spec | pass | ripple_tran_agree_1mhz_narrow | 0.256197 dB (at most 1) at tt narrow=1 sample 2; 2 values from 0.054186 to 0.2562 |
| spec | pass | ripple_tran_agree_20mhz_narrow | 0.27045 dB (at most 1) at tt narrow=1 sample 2; 2 values from 0.15326 to 0.27045 |
| spec | pass | testpin_cm | 0.104178 % (at most 2) at slow_cold; 3 values from 0.082589 to 0.10418 |
| spec | pass | testpin_vg | 0.368156 % (at most 2) at slow_cold; 3 values from 0.029404 to 0.36816 |
| spec | pass | stage_flat | 0.435725 dB (at most 0.5) at slow_cold; 3 values from 0.3071 to 0.43572 |
| spec | pass | headroom_tail | 0.0644776 V (at least 0.04) at fast_hot vdd=1.14; 9 values from 0.064478 to 0.098879 |
| spec | pass | headroom_device | 0.12807 V (at least 0.06) at fast_hot vdd=1.14; 9 values from 0.12807 to 0.31717 |
| rebuilt | n/a |  | no [[rebuilt]] view is listed |
| goals | n/a |  | no [[goal]] has a bound |
| faults | pass | bias_mode_switch_polarity | caught by spec:irr_narrow: 19.9813 dB (at least 36) at fast_hot; 3 values from 19.981 to 32.705, 3 outside |
| faults | pass | stage_hp_follower_gates_swapped | caught by spec:irr: -0.0288411 dB (at least 36) at fast_hot; 3 values from -0.028841 to -0.0089736, 3 outside |
| faults | pass | testctl_stop_bit_unchecked | caught by spec:logic_bench: 255 (at most 0) at tt |
| faults | pass | core_stage4_capacitors_of_stage2 | caught by spec:model_irr26: 21.798 dB (at most 2) at slow_cold; 3 values from 7.1963 to 21.798, 3 outside |

Figures: spec.func_typ = 44.7297, spec.func = 42.7365, spec.irr = 42.6121, spec.irr_mismatch = 41.6964, spec.gain = 5.17251, spec.ripple_1mhz = 41.877, spec.ripple_20mhz = 35.0544, spec.startup_settle = 5.3203, spec.startup_nonzero = 20.6232, spec.testpin = 0.0787626, spec.idd = 1.97521, spec.model_irr26 = 0.275741, spec.iip3 = 0.229672, spec.logic_bench = 0, spec.logic_reset = 0, spec.flow_setup = 57.18, spec.flow_hold = 0.096, spec.flow_violations = 0, spec.func_narrow = 43.7907, spec.irr_narrow = 42.7174, spec.gain_narrow = 4.76886, spec.irr_mismatch_narrow = 39.2231, spec.ripple_1mhz_narrow = 41.0214, spec.ripple_20mhz_narrow = 27.3395, spec.idd_narrow = 0.744743, spec.headroom_tail_narrow = 0.0678162, spec.headroom_device_narrow = 0.304104, spec.ripple_tran_agree_1mhz = 0.504399, spec.ripple_tran_agree_20mhz = 0.248964, spec.startup_narrow_settle = 6.2894, spec.startup_narrow_nonzero = 7.7919, spec.mode_return = 0.0583242, spec.mode_settle = 5.49455, spec.mode_nonzero = 7.74259, spec.testpin_narrow = 0.0330281, spec.model_irr13_narrow = 1.08012, spec.ripple_tran_agree_1mhz_narrow = 0.256197, spec.ripple_tran_agree_20mhz_narrow = 0.27045, spec.testpin_cm = 0.104178, spec.testpin_vg = 0.368156, spec.stage_flat = 0.435725, spec.headroom_tail = 0.0644776, spec.headroom_device = 0.12807.

## pps_stage_16m

Verdict: PASS.

| Check | Status | Item | Text |
|---|---|---|---|
| lock | pass | files | 0 of 5 locked files are missing or changed |
| lock | pass | limits | 0 locked limits files of this name are not included |
| drc | pass | pps_stage_16m | no violation |
| lvs | pass | pps_stage_16m | 137 devices and 12 ports match |
| pex | pass | pps_stage_16m | 1501 fF and 0 resistors of wiring in build/signoff/pps_stage_16m/netlists/pps_stage_16m.spice |
| lef | n/a |  | no block is handed over with a LEF |
| spec | pass | notch | 33.9783 dB (at least 30) at fast_hot; 6 values from 33.978 to 34.768 |
| spec | pass | corners | tt, slow_cold, fast_hot |
| rebuilt | n/a |  | no [[rebuilt]] view is listed |
| goals | n/a |  | no [[goal]] has a bound |
| faults | pass | layout_follower_gate_on_partner | caught by lvs:pps_stage_16m: unmatched nets of the layout: net@(-39.2,-26.28) (1 cap_cmim top plate, 1 rhigh end, 4 sg13_lv_nmos gate), net@(-36.8,-26.28) (1 cap_cmim top plate, 1 rhigh end, 2 sg13_lv_nmos gate); unmatched nets of the schematic: gp_i (1 cap_cmim top plate, 1 rhigh end, 3 sg13_lv_nmos gate), gn_i (1 cap_cmim top plate, 1 rhigh end, 3 sg13_lv_nmos gate), gp_q (1 cap_cmim top plate, 1 rhigh end, 3 sg13_lv_nmos gate) and 1 more |

Figures: pps_stage_16m.area_um2 = 57683.1, pps_stage_16m.wiring_fF = 1501.09, spec.notch = 33.9783.

## pps_stage_30m

Verdict: PASS.

| Check | Status | Item | Text |
|---|---|---|---|
| lock | pass | files | 0 of 5 locked files are missing or changed |
| lock | pass | limits | 0 locked limits files of this name are not included |
| drc | pass | pps_stage_30m | no violation |
| lvs | pass | pps_stage_30m | 121 devices and 12 ports match |
| pex | pass | pps_stage_30m | 1320 fF and 0 resistors of wiring in build/signoff/pps_stage_30m/netlists/pps_stage_30m.spice |
| lef | n/a |  | no block is handed over with a LEF |
| spec | pass | notch | 32.99989 dB (at least 30) at fast_hot; 6 values from 33 to 33.927 |
| spec | pass | corners | tt, slow_cold, fast_hot |
| rebuilt | n/a |  | no [[rebuilt]] view is listed |
| goals | n/a |  | no [[goal]] has a bound |
| faults | n/a |  | no [[fault]] is listed for this run |

Figures: pps_stage_30m.area_um2 = 46039.8, pps_stage_30m.wiring_fF = 1320.32, spec.notch = 32.9999.

## pps_stage_5m

Verdict: PASS.

| Check | Status | Item | Text |
|---|---|---|---|
| lock | pass | files | 0 of 5 locked files are missing or changed |
| lock | pass | limits | 0 locked limits files of this name are not included |
| drc | pass | pps_stage_5m | no violation |
| lvs | pass | pps_stage_5m | 249 devices and 12 ports match |
| pex | pass | pps_stage_5m | 1758 fF and 0 resistors of wiring in build/signoff/pps_stage_5m/netlists/pps_stage_5m.spice |
| lef | n/a |  | no block is handed over with a LEF |
| spec | pass | notch | 34.8796 dB (at least 30) at fast_hot; 6 values from 34.88 to 35.454 |
| spec | pass | corners | tt, slow_cold, fast_hot |
| rebuilt | n/a |  | no [[rebuilt]] view is listed |
| goals | n/a |  | no [[goal]] has a bound |
| faults | n/a |  | no [[fault]] is listed for this run |

Figures: pps_stage_5m.area_um2 = 124020, pps_stage_5m.wiring_fF = 1757.66, spec.notch = 34.8796.

## pps_stage_8m5

Verdict: PASS.

| Check | Status | Item | Text |
|---|---|---|---|
| lock | pass | files | 0 of 5 locked files are missing or changed |
| lock | pass | limits | 0 locked limits files of this name are not included |
| drc | pass | pps_stage_8m5 | no violation |
| lvs | pass | pps_stage_8m5 | 185 devices and 12 ports match |
| pex | pass | pps_stage_8m5 | 1907 fF and 0 resistors of wiring in build/signoff/pps_stage_8m5/netlists/pps_stage_8m5.spice |
| lef | n/a |  | no block is handed over with a LEF |
| spec | pass | notch | 34.55629 dB (at least 30) at fast_hot; 5 values from 34.556 to 35.255 |
| spec | pass | corners | tt, slow_cold, fast_hot |
| rebuilt | n/a |  | no [[rebuilt]] view is listed |
| goals | n/a |  | no [[goal]] has a bound |
| faults | n/a |  | no [[fault]] is listed for this run |

Figures: pps_stage_8m5.area_um2 = 85268.2, pps_stage_8m5.wiring_fF = 1907.24, spec.notch = 34.5563.
