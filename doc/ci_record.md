# Record of one CI run

Written by scripts/ci_record.py from the build folder of one whole `.ci/run` in a clean clone of commit 4d1cb3a. Each table is signoff's own report of that run (build/signoff/NAME/report.json).

make test took 1221 s wall (20.4 min) and 6097 s of CPU (101.6 CPU-minutes, user and system, children included).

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
| spec | pass | func_typ | 44.7285 dB (at least 36) at tt |
| spec | pass | func | 42.725 dB (at least 36) at slow_cold; 3 values from 42.725 to 44.728 |
| spec | pass | irr | 42.6108 dB (at least 36) at tt; 3 values from 42.611 to 43.472 |
| spec | pass | irr_mismatch | 41.6958 dB (at least 30) at tt sample 29; 30 values from 41.696 to 59.339 |
| spec | pass | gain | 4.91041 dB (at least 3, at most 9) at fast_hot; 3 values from 4.9104 to 6.8095 |
| spec | pass | ripple_1mhz | 44.7299 dB (at least 40) at tt sample 29; 30 values from 44.73 to 65.703 |
| spec | pass | ripple_20mhz | 35.5641 dB (at least 30) at tt sample 15; 30 values from 35.564 to 55.672 |
| spec | pass | startup_settle | 5.38893 us (at most 10) at slow_cold; 3 values from 0.9425 to 5.3889 |
| spec | pass | startup_nonzero | 20.6232 uA (at least 10) at slow_cold; 3 values from 20.623 to 44.838 |
| spec | pass | testpin | 0.0784098 % (at most 3) at slow_cold; 3 values from 0.012738 to 0.07841 |
| spec | pass | idd | 1.97883 mA (at most 2.5) at tt |
| spec | pass | model_irr26 | 0.277306 dB (at most 2) at tt; 3 values from 0.202 to 0.27731 |
| spec | pass | logic_bench | 0 (at most 0) at tt |
| spec | pass | logic_reset | 0 (at most 0) at tt |
| spec | pass | flow_setup | 57.18 ns (at least 0) at tt |
| spec | pass | flow_hold | 0.096 ns (at least 0) at tt |
| spec | pass | flow_violations | 0 (at most 0) at tt |
| spec | pass | func_narrow | 43.7874 dB (at least 36) at tt; 3 values from 43.787 to 44.379 |
| spec | pass | irr_narrow | 42.7164 dB (at least 36) at tt; 3 values from 42.716 to 44.432 |
| spec | pass | gain_narrow | 4.69369 dB (at least 3, at most 9) at fast_hot; 3 values from 4.6937 to 6.6941 |
| spec | pass | irr_mismatch_narrow | 39.2276 dB (at least 30) at tt sample 21; 30 values from 39.228 to 75.184 |
| spec | pass | ripple_1mhz_narrow | 43.1415 dB (at least 40) at tt narrow=1 sample 15; 30 values from 43.142 to 62.985 |
| spec | fail | ripple_20mhz_narrow | 28.0383 dB (at least 30) at tt narrow=1 sample 15; 30 values from 28.038 to 51.605, 3 outside |
| spec | pass | idd_narrow | 0.746487 mA (at most 1) at tt narrow=1 |
| spec | pass | headroom_tail_narrow | 0.0678162 V (at least 0.04) at slow_cold narrow=1 vdd=1.14; 9 values from 0.067816 to 0.08386 |
| spec | pass | headroom_device_narrow | 0.304104 V (at least 0.06) at fast_hot narrow=1 vdd=1.14; 9 values from 0.3041 to 0.44689 |
| spec | pass | ripple_tran_agree_1mhz | 0.524291 dB (at most 1) at tt sample 2; 2 values from 0.3844 to 0.52429 |
| spec | pass | ripple_tran_agree_20mhz | 0.152608 dB (at most 1) at tt sample 1; 2 values from 0.14079 to 0.15261 |
| spec | pass | startup_narrow_settle | 6.2943 us (at most 10) at slow_cold; 3 values from 0.74375 to 6.2943 |
| spec | pass | startup_narrow_nonzero | 7.79182 uA (at least 3.75) at slow_cold; 3 values from 7.7918 to 16.129 |
| spec | pass | mode_return | 0.0584489 % (at most 1) at tt; 3 values from 5.0937e-05 to 0.058449 |
| spec | pass | mode_settle | 5.5453 us (at most 10) at slow_cold; 3 values from 2.6112 to 5.5453 |
| spec | pass | mode_nonzero | 7.74225 uA (at least 3.75) at slow_cold; 3 values from 7.7423 to 15.427 |
| spec | pass | testpin_narrow | 0.0328415 % (at most 3) at tt; 3 values from 0.0086022 to 0.032842 |
| spec | pass | model_irr13_narrow | 1.07905 dB (at most 2) at fast_hot; 3 values from 0.84934 to 1.0791 |
| spec | pass | ripple_tran_agree_1mhz_narrow | 0.274774 dB (at most 1) at tt narrow=1 sample 2; 2 values from 0.038742 to 0.27477 |
| spec | pass | ripple_tran_agree_20mhz_narrow | 0.254583 dB (at most 1) at tt narrow=1 sample 2; 2 values from 0.1174 to 0.25458 |
| spec | pass | testpin_cm | 0.104217 % (at most 2) at slow_cold; 3 values from 0.081598 to 0.10422 |
| spec | pass | testpin_vg | 0.368157 % (at most 2) at slow_cold; 3 values from 0.029405 to 0.36816 |
| spec | pass | stage_flat | 0.435725 dB (at most 0.5) at slow_cold; 3 values from 0.3071 to 0.43572 |
| spec | pass | headroom_tail | 0.0644776 V (at least 0.04) at fast_hot vdd=1.14; 9 values from 0.064478 to 0.098879 |
| spec | pass | headroom_device | 0.12807 V (at least 0.06) at fast_hot vdd=1.14; 9 values from 0.12807 to 0.31717 |
| rebuilt | n/a |  | no [[rebuilt]] view is listed |
| goals | n/a |  | no [[goal]] has a bound |
| faults | pass | bias_mode_switch_polarity | caught by spec:irr_narrow: 19.9811 dB (at least 36) at fast_hot; 3 values from 19.981 to 32.705, 3 outside |
| faults | pass | stage_hp_follower_gates_swapped | caught by spec:irr: -0.0288403 dB (at least 36) at fast_hot; 3 values from -0.02884 to -0.0090401, 3 outside |
| faults | pass | testctl_stop_bit_unchecked | caught by spec:logic_bench: 255 (at most 0) at tt |
| faults | pass | core_stage4_capacitors_of_stage2 | caught by spec:model_irr26: 21.7983 dB (at most 2) at slow_cold; 3 values from 7.1969 to 21.798, 3 outside |

Figures: spec.func_typ = 44.7285, spec.func = 42.725, spec.irr = 42.6108, spec.irr_mismatch = 41.6958, spec.gain = 4.91041, spec.ripple_1mhz = 44.7299, spec.ripple_20mhz = 35.5641, spec.startup_settle = 5.38893, spec.startup_nonzero = 20.6232, spec.testpin = 0.0784098, spec.idd = 1.97883, spec.model_irr26 = 0.277306, spec.iip3 = 0.228372, spec.logic_bench = 0, spec.logic_reset = 0, spec.flow_setup = 57.18, spec.flow_hold = 0.096, spec.flow_violations = 0, spec.func_narrow = 43.7874, spec.irr_narrow = 42.7164, spec.gain_narrow = 4.69369, spec.irr_mismatch_narrow = 39.2276, spec.ripple_1mhz_narrow = 43.1415, spec.ripple_20mhz_narrow = 28.0383, spec.idd_narrow = 0.746487, spec.headroom_tail_narrow = 0.0678162, spec.headroom_device_narrow = 0.304104, spec.ripple_tran_agree_1mhz = 0.524291, spec.ripple_tran_agree_20mhz = 0.152608, spec.startup_narrow_settle = 6.2943, spec.startup_narrow_nonzero = 7.79182, spec.mode_return = 0.0584489, spec.mode_settle = 5.5453, spec.mode_nonzero = 7.74225, spec.testpin_narrow = 0.0328415, spec.model_irr13_narrow = 1.07905, spec.ripple_tran_agree_1mhz_narrow = 0.274774, spec.ripple_tran_agree_20mhz_narrow = 0.254583, spec.testpin_cm = 0.104217, spec.testpin_vg = 0.368157, spec.stage_flat = 0.435725, spec.headroom_tail = 0.0644776, spec.headroom_device = 0.12807.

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
| spec | pass | notch | 33.0623 dB (at least 30) at fast_hot; 5 values from 33.062 to 33.987 |
| spec | pass | corners | tt, slow_cold, fast_hot |
| rebuilt | n/a |  | no [[rebuilt]] view is listed |
| goals | n/a |  | no [[goal]] has a bound |
| faults | n/a |  | no [[fault]] is listed for this run |

Figures: pps_stage_30m.area_um2 = 46039.8, pps_stage_30m.wiring_fF = 1320.32, spec.notch = 33.0623.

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
