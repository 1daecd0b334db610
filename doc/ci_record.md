# Record of one CI run

Written by scripts/ci_record.py from the build folder of one whole `.ci/run` in a clean clone of commit 0a9bdbb. Each table is signoff's own report of that run (build/signoff/NAME/report.json).

make test took 929 s wall (15.5 min) and 5367 s of CPU (89.5 CPU-minutes, user and system, children included).

Verdicts as printed:

- `SIGNOFF PASS pawphase: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals`
- `SIGNOFF PASS pps_stage_16m: 6 passed; not applicable: lef, rebuilt, goals`
- `SIGNOFF PASS pps_stage_30m: 5 passed; not applicable: lef, rebuilt, goals, faults`
- `SIGNOFF PASS pps_stage_5m: 5 passed; not applicable: lef, rebuilt, goals, faults`
- `SIGNOFF PASS pps_stage_8m5: 5 passed; not applicable: lef, rebuilt, goals, faults`

## pawphase

Verdict: PASS.

| Check | Status | Item | Text |
|---|---|---|---|
| lock | pass | files | 0 of 5 locked files are missing or changed |
| lock | pass | limits | 0 locked limits files of this name are not included |
| logic | n/a |  | no Liberty is given, and [[spec]] rows judge the model: a transistor-level analog filter with no timing arcs; its specification rows judge it |
| liberty | n/a |  | no Liberty is given, and [[spec]] rows judge the model: a transistor-level analog filter with no timing arcs; its specification rows judge it |
| arcs | n/a |  | no Liberty is given, and [[spec]] rows judge the model: a transistor-level analog filter with no timing arcs; its specification rows judge it |
| reference | n/a |  | no Liberty is given, and [[spec]] rows judge the model: a transistor-level analog filter with no timing arcs; its specification rows judge it |
| spec | pass | func_typ | 44.7428 dB (at least 36) at tt |
| spec | pass | func | 42.7944 dB (at least 36) at slow_cold; 3 values from 42.794 to 44.743 |
| spec | pass | irr | 42.6123 dB (at least 36) at tt; 3 values from 42.612 to 43.474 |
| spec | pass | irr_mismatch | 39.3733 dB (at least 30) at tt sample 27; 30 values from 39.373 to 72.9 |
| spec | pass | gain | 5.15162 dB (at least 3, at most 9) at fast_hot; 3 values from 5.1516 to 6.5463 |
| spec | pass | ripple_1mhz | 45.114 dB (at least 40) at tt sample 20; 30 values from 45.114 to 68.293 |
| spec | pass | ripple_20mhz | 35.4746 dB (at least 30) at tt sample 20; 30 values from 35.475 to 66.531 |
| spec | pass | startup_settle | 5.31907 us (at most 10) at slow_cold; 3 values from 1.0875 to 5.3191 |
| spec | pass | startup_nonzero | 20.6403 uA (at least 10) at slow_cold; 3 values from 20.64 to 44.848 |
| spec | pass | testpin | 0.0787974 % (at most 3) at slow_cold; 3 values from 0.013072 to 0.078797 |
| spec | pass | idd | 1.9742 mA (at most 2.5) at tt |
| spec | pass | model_irr26 | 0.276136 dB (at most 2) at tt; 3 values from 0.20436 to 0.27614 |
| spec | pass | logic_bench | 0 (at most 0) at tt |
| spec | pass | logic_reset | 0 (at most 0) at tt |
| spec | pass | flow_setup | 57.18 ns (at least 0) at tt |
| spec | pass | flow_hold | 0.096 ns (at least 0) at tt |
| spec | pass | flow_violations | 0 (at most 0) at tt |
| spec | pass | ripple_tran_agree_1mhz | 0.851025 dB (at most 1) at tt sample 2; 2 values from 0.30117 to 0.85103 |
| spec | pass | ripple_tran_agree_20mhz | 0.152261 dB (at most 1) at tt sample 1; 2 values from 0.13003 to 0.15226 |
| spec | pass | testpin_cm | 0.10344 % (at most 2) at slow_cold; 3 values from 0.08232 to 0.10344 |
| spec | pass | testpin_vg | 0.368194 % (at most 2) at slow_cold; 3 values from 0.029405 to 0.36819 |
| spec | pass | stage_flat | 0.436037 dB (at most 0.5) at slow_cold; 3 values from 0.30714 to 0.43604 |
| spec | pass | headroom_tail | 0.0640897 V (at least 0.04) at fast_hot vdd=1.14; 9 values from 0.06409 to 0.098956 |
| spec | pass | headroom_device | 0.128234 V (at least 0.06) at fast_hot vdd=1.14; 9 values from 0.12823 to 0.31733 |
| rebuilt | n/a |  | no [[rebuilt]] view is listed |
| goals | n/a |  | no [[goal]] has a bound |
| faults | pass | testctl_stop_bit_unchecked | caught by spec:logic_bench: 255 (at most 0) at tt |
| faults | pass | stage_hp_follower_gates_swapped | caught by spec:irr: -0.0288474 dB (at least 36) at fast_hot; 3 values from -0.028847 to -0.0089731, 3 outside |
| faults | pass | core_stage4_capacitors_of_stage2 | caught by spec:model_irr26: 21.8436 dB (at most 2) at slow_cold; 3 values from 7.1941 to 21.844, 3 outside |

Figures: spec.func_typ = 44.7428, spec.func = 42.7944, spec.irr = 42.6123, spec.irr_mismatch = 39.3733, spec.gain = 5.15162, spec.ripple_1mhz = 45.114, spec.ripple_20mhz = 35.4746, spec.startup_settle = 5.31907, spec.startup_nonzero = 20.6403, spec.testpin = 0.0787974, spec.idd = 1.9742, spec.model_irr26 = 0.276136, spec.iip3 = 0.229672, spec.logic_bench = 0, spec.logic_reset = 0, spec.flow_setup = 57.18, spec.flow_hold = 0.096, spec.flow_violations = 0, spec.ripple_tran_agree_1mhz = 0.851025, spec.ripple_tran_agree_20mhz = 0.152261, spec.testpin_cm = 0.10344, spec.testpin_vg = 0.368194, spec.stage_flat = 0.436037, spec.headroom_tail = 0.0640897, spec.headroom_device = 0.128234.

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
| spec | pass | notch | 33.9711 dB (at least 30) at fast_hot; 6 values from 33.971 to 34.78 |
| spec | pass | corners | tt, slow_cold, fast_hot |
| rebuilt | n/a |  | no [[rebuilt]] view is listed |
| goals | n/a |  | no [[goal]] has a bound |
| faults | pass | layout_follower_gate_on_partner | caught by lvs:pps_stage_16m: unmatched nets of the layout: net@(-39.2,-26.28) (1 cap_cmim top plate, 1 rhigh end, 4 sg13_lv_nmos gate), net@(-36.8,-26.28) (1 cap_cmim top plate, 1 rhigh end, 2 sg13_lv_nmos gate); unmatched nets of the schematic: gp_i (1 cap_cmim top plate, 1 rhigh end, 3 sg13_lv_nmos gate), gn_i (1 cap_cmim top plate, 1 rhigh end, 3 sg13_lv_nmos gate), gp_q (1 cap_cmim top plate, 1 rhigh end, 3 sg13_lv_nmos gate) and 1 more |

Figures: pps_stage_16m.area_um2 = 57683.1, pps_stage_16m.wiring_fF = 1501.09, spec.notch = 33.9711.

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
| spec | pass | notch | 32.99545 dB (at least 30) at fast_hot; 6 values from 32.995 to 33.918 |
| spec | pass | corners | tt, slow_cold, fast_hot |
| rebuilt | n/a |  | no [[rebuilt]] view is listed |
| goals | n/a |  | no [[goal]] has a bound |
| faults | n/a |  | no [[fault]] is listed for this run |

Figures: pps_stage_30m.area_um2 = 46039.8, pps_stage_30m.wiring_fF = 1320.32, spec.notch = 32.9954.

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
| spec | pass | notch | 34.87146 dB (at least 30) at fast_hot; 5 values from 34.871 to 35.473 |
| spec | pass | corners | tt, slow_cold, fast_hot |
| rebuilt | n/a |  | no [[rebuilt]] view is listed |
| goals | n/a |  | no [[goal]] has a bound |
| faults | n/a |  | no [[fault]] is listed for this run |

Figures: pps_stage_5m.area_um2 = 124020, pps_stage_5m.wiring_fF = 1757.66, spec.notch = 34.8715.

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
| spec | pass | notch | 34.5481 dB (at least 30) at fast_hot; 6 values from 34.548 to 35.269 |
| spec | pass | corners | tt, slow_cold, fast_hot |
| rebuilt | n/a |  | no [[rebuilt]] view is listed |
| goals | n/a |  | no [[goal]] has a bound |
| faults | n/a |  | no [[fault]] is listed for this run |

Figures: pps_stage_8m5.area_um2 = 85268.2, pps_stage_8m5.wiring_fF = 1907.24, spec.notch = 34.5481.
