# pawphase

pawphase is a four-stage active polyphase filter for the low-IF GNSS receiver of a wearable SoC, on IHP SG13G2 (sg13_lv devices, cap_cmim, rppd, rhigh). It takes the quadrature IF from the mixer (I and Q, each differential), passes the desired sequence, rejects the image sequence from 6 to 26 MHz (or from 3 to 13 MHz in its narrow mode, for one constellation at an IF near 4 MHz, at less current), and sums I and Q into one differential output for the receiver's transconductor. It runs from 1.14 to 1.26 V and -20 to 85 C on a rail that it shares with the application processor, so supply ripple from that logic is the main hazard.

```
 inp_i,inn_i ─┐   ┌────────┐   ┌────────┐   ┌────────┐   ┌────────┐   ┌───────┐
 inp_q,inn_q ─┴──▶│ stage  │──▶│ stage  │──▶│ stage  │──▶│ stage  │──▶│  sum  │──▶ outp,outn
                  │ 5 MHz  │   │ 8.5 MHz│   │ 16 MHz │   │ 30 MHz │   │  I+Q  │
                  └───▲────┘   └───▲────┘   └───▲────┘   └───▲────┘   └───▲───┘
   ┌──────────────┐   │ iref,vcm   │            │            │            │
   │ constant-gm  │───┴────────────┴────────────┴────────────┴────────────┘
   │ bias, mirror │─────────────┐
   │ tree, vcm    │──▶ iref_load, vcm (receiver's input pair)
   └──────────────┘      ┌──────▼──────┐
                         │  test mux   │◀── en_ib, en_cm, en_vg
                         └──────┬──────┘
                                ▼ test
```

## Commands

```
make sim         # the main benches at tt (CORNER=slow_cold or fast_hot for others), one table of figures
make test        # the measurement tests, signoff run on every configuration in signoff/, then the noise benches
```

These two do all the set-up on a fresh machine that has the tools below. Each builds the drawn stages' GDS (`make layout`), compiles the test controller for d_cosim (`make testctl`), and creates the Python environment build/venv from requirements.txt (with the system's packages visible), which comes first on the path of the benches' post scripts.

`make sim` runs every main bench at tt, with their mismatch samples, and prints one table of their figures. For a mismatch run the table gives each figure's range and, for each figure that a row judges, the worst sample. signoff's output goes to build/sim.log and its runs to build/sim. The target fails when signoff fails, except by a row that signoff/pending lists (such a row is printed as open), when a bench gives no figures, or when a line of signoff's output cannot be read. It runs the benches in parallel on JOBS cores (every core by default), and `SIM_ARGS="--samples 0"` leaves out the mismatch samples.

```
make layout      # the four drawn stages into build/layout/
make crossings   # the chain and each block's shortest bench over the grid of crossings, written to doc/crossings.rst (outside CI)
make compression # the transistors' 1 dB compression point at slow_cold in both modes against the model's, within 1 dB (outside CI)
make noise       # input-referred noise in both modes at the three corners (part of make test)
make ripple-budget # each element's share of the mismatch ripple at 1 and 20 MHz, schematic at tt, both modes (outside CI)
make ripple100   # the ripple rows over 100 mismatch samples at tt, with the worst, the median and the count under the goal (outside CI)
make flow        # the test-mode controller through the stock OpenROAD flow, with its slack and violations
make plots       # the datasheet's plots in doc/plots, from the last signoff run of signoff/pawphase.toml
```

`make venv` builds the Python environment alone, `make blocks` runs the block benches in benches/blocks, `make layout-png` draws doc/pps_stages.png from the built layout, and `make cases` writes the known-answer tables in tests/cases again.

## Results

Every figure in this README and in the datasheet comes from one whole run of `.ci/run` (the measurement tests, then `signoff run` on signoff/pawphase.toml with its faults and on the four stages' configurations) in a clean clone of commit 4d1cb3a, whose root path is 48 characters long, with an empty HOME, unless it names another run. doc/ci_record.md is that run's record, written by scripts/ci_record.py from signoff's reports. The commits after 4d1cb3a change only the documents, the plots (drawn from that run's folders), the pending list, the ripple budget's script (its resting handle values), the `make ripple100` recipe (it reports the distribution when a row misses) and the record of the lever trials, none of which CI runs, and add the locked limits of the drawn bias, sum and test mux and of the core extracted whole, which signoff's lock check compares but no configuration runs yet. The run ended with SIGNOFF OPEN on signoff/pawphase.toml, whose one open item is the narrow 20 MHz ripple row in signoff/pending, and SIGNOFF PASS on the four stages, and `make test` took 1221 s of wall time (20.4 min) and 101.6 CPU-minutes on 8 cores, with other simulations sharing the machine. A second `.ci/run` in a clean clone of 2cdc0cc (78-character root, empty HOME, nothing else running) was green with the same verdicts, wrote the same values.csv for every configuration and the same noise figures, and took 880 s (14.7 min) and 87.7 CPU-minutes. The whole circuit is simulated with all four stages extracted from their drawn layouts (capacitance only), and the bias, the sum, the test mux and the load from their schematics, with junction areas and estimated wire loads. signoff labels such a mixed run "schematic" in its table, and its report names the four schematic cells, while build/signoff/pawphase/netlists holds the four stages as extracted by Magic. The notch rows run on each extracted stage alone. The model rows compare the real-number model, fitted at each corner and mode from the extracted stages, with the same chain. The worst corner of tt, slow_cold and fast_hot is given, and the mismatch rows take the worst of 30 fixed-seed samples at tt. The datasheet (doc/datasheet.rst) gives minimum, typical and maximum of each figure, with plots.

### Wide mode (narrow = 0, the default)

| Row | Limit | Figure | Where | Netlist |
|---|---|---|---|---|
| func_typ: image rejection of the whole circuit from power-up, transient | ≥ 36 dB | 44.7 dB | tt | four stages extracted |
| func: the same at every corner | ≥ 36 dB | 42.7 dB | slow_cold | four stages extracted |
| irr: image rejection, 6 to 26 MHz, AC | ≥ 36 dB | 42.6 dB | tt | four stages extracted |
| irr_mismatch: image rejection at 16 MHz | ≥ 30 dB | 41.7 dB | tt sample 29 | four stages extracted |
| gain: desired gain at 16 MHz | 3 to 9 dB | 4.91 to 6.81 dB | fast_hot to slow_cold | four stages extracted |
| ripple_1mhz: rejection of 50 mV vdd ripple, AC ratio | ≥ 40 dB | 44.7 dB | tt sample 29 | four stages extracted |
| ripple_20mhz | ≥ 30 dB | 35.6 dB | tt sample 15 | four stages extracted |
| ripple_tran_agree_1mhz: 50 mV transient against the AC ratio, samples 1 and 2 | ≤ 1 dB | 0.524 dB | tt sample 2 | four stages extracted |
| ripple_tran_agree_20mhz | ≤ 1 dB | 0.153 dB | tt sample 1 | four stages extracted |
| startup_settle: every tail within 1% after a 2 µs ramp | ≤ 10 µs | 5.39 µs | slow_cold | four stages extracted |
| startup_nonzero: smallest tail current | ≥ 10 µA | 20.6 µA | slow_cold | four stages extracted |
| testpin: pin current at 0.3 V against a tail, enables from pps_testctl in Icarus through d_cosim | ≤ 3% | 0.0788 % | slow_cold | four stages extracted |
| testpin_cm: output common mode into 1 MΩ | ≤ 2% | 0.104 % | slow_cold | four stages extracted |
| testpin_vg: diode gate into 1 MΩ | ≤ 2% | 0.368 % | slow_cold | four stages extracted |
| idd: supply current | ≤ 2.5 mA | 1.98 mA | tt | four stages extracted |
| stage_flat: a stage's gain, 1 against 30 MHz | ≤ 0.5 dB | 0.436 dB | slow_cold | four stages extracted |
| headroom_tail: tail V_DS over V_DSsat, at 1.14, 1.2 and 1.26 V | ≥ 40 mV | 64.5 mV | fast_hot vdd=1.14 | four stages extracted |
| headroom_device: pair, follower and replica V_DS over V_DSsat, same supplies | ≥ 60 mV | 128 mV | fast_hot vdd=1.14 | four stages extracted |
| model_irr26: model against transistors, image rejection at 26 MHz | ≤ 2 dB | 0.277 dB | tt | model against four stages extracted |
| iip3 (stretch): input IIP3 per tone, 15.9 and 16.1 MHz | ≥ 0.25 V | 0.228 V, unmet (0.290 V at tt, 0.414 V at fast_hot) | slow_cold | model |
| logic_bench: failed checks around the model | 0 | 0 | Icarus | RTL |
| logic_reset: outputs unknown after reset | 0 | 0 | Icarus | RTL |
| flow_setup: worst setup slack, slow and fast, 5% derate | ≥ 0 ns | 57.2 ns | stock OpenROAD flow | routed |
| flow_hold: worst hold slack, same | ≥ 0 ns | 0.096 ns | stock OpenROAD flow | routed |
| flow_violations: routing, antenna, electrical and DRC | 0 | 0 | stock OpenROAD flow | routed |

The rows stage_flat, headroom_tail, headroom_device, testpin_cm, testpin_vg and the two ripple_tran rows are the project's own, and the others are the specification's locked rows. The ripple rows take the AC ratio of desired gain to supply-to-differential gain over the 30 samples, and the ripple_tran bench runs the 50 mV transient on samples 1 and 2 of the same 30 to show that the two methods agree. iip3 is a stretch row, printed and gating nothing.

The ripple rows moved with the sum's change against supply ripple (its pairs from 6u/0.5u to 18u/1.5u, its coupling rhigh from 2.5u x 290u to 3.5u x 609u, its loads trimmed back to the same gain at tt). Against the CI run at 360bb4c the worst of 30 rose from 41.9 to 44.7 dB at 1 MHz and from 35.1 to 35.6 dB at 20 MHz in wide mode, and from 41.0 to 43.1 and from 27.3 to 28.0 dB in narrow mode. The Ripple budget's goal of 46 and 40 dB is not met in either mode (signoff/pending, and the ripple budget in the datasheet). The same change moved the gain at fast_hot from 5.17 to 4.91 dB and at slow_cold from 6.61 to 6.81 dB, the stretch IIP3 at slow_cold from 0.230 to 0.228 V, and start-up at slow_cold from 5.32 to 5.39 µs.

### Narrow mode (narrow = 1)

The poles sit at about half their wide values (2.55, 4.33, 8.17 and 15.31 MHz against 4.92, 8.36, 15.76 and 29.54 MHz, stage bench at tt and 1.2 V), the band is 3 to 13 MHz, and the unit current is 11.4 µA instead of 30.5 µA. Every row is the project's own.

| Row | Limit | Figure | Where | Netlist |
|---|---|---|---|---|
| func_narrow: image rejection of the whole circuit from power-up in narrow mode, tones at 3, 5.5, 8.5 and 13 MHz | ≥ 36 dB | 43.8 dB | tt | four stages extracted |
| irr_narrow: image rejection, 3 to 13 MHz, AC | ≥ 36 dB | 42.7 dB | tt | four stages extracted |
| irr_mismatch_narrow: image rejection at 8 MHz | ≥ 30 dB | 39.2 dB | tt sample 21 | four stages extracted |
| gain_narrow: desired gain at 8 MHz | 3 to 9 dB | 4.69 to 6.69 dB | fast_hot to slow_cold | four stages extracted |
| ripple_1mhz_narrow: rejection of vdd ripple, AC ratio | ≥ 40 dB | 43.1 dB | tt sample 15 | four stages extracted |
| ripple_20mhz_narrow | ≥ 30 dB | 28.0 dB, unmet (3 of 30 under 30 dB, median 35.3 dB), in signoff/pending | tt sample 15 | four stages extracted |
| ripple_tran_agree_1mhz_narrow: 50 mV transient against the AC ratio, samples 1 and 2 | ≤ 1 dB | 0.275 dB | tt sample 2 | four stages extracted |
| ripple_tran_agree_20mhz_narrow | ≤ 1 dB | 0.255 dB | tt sample 2 | four stages extracted |
| idd_narrow: supply current | ≤ 1.0 mA | 0.746 mA | tt | four stages extracted |
| testpin_narrow: pin current at 0.3 V against a tail, en_ib alone | ≤ 3% | 0.033 % | tt | four stages extracted |
| headroom_tail_narrow, at 1.14, 1.2 and 1.26 V | ≥ 40 mV | 67.8 mV | slow_cold vdd=1.14 | four stages extracted |
| headroom_device_narrow, same supplies | ≥ 60 mV | 304 mV | fast_hot vdd=1.14 | four stages extracted |
| startup_narrow_settle: every tail within 1% after a 2 µs ramp with narrow set | ≤ 10 µs | 6.29 µs | slow_cold | four stages extracted |
| startup_narrow_nonzero: smallest tail current, against the wide row's 10 µA times 11.42/30.46 | ≥ 3.75 µA | 7.79 µA | slow_cold | four stages extracted |
| mode_settle: from a toggle of narrow, both ways, until every tail is within 1% and the rejection at 8 and 12 MHz holds 36 dB | ≤ 10 µs | 5.55 µs | slow_cold | four stages extracted |
| mode_nonzero: smallest tail current from the first toggle on | ≥ 3.75 µA | 7.74 µA | slow_cold | four stages extracted |
| mode_return: every tail at the end of the run (narrow again, 60 µs after the ramp) against its start-up value | ≤ 1% | 0.058 % | tt | four stages extracted |
| model_irr13_narrow: model against transistors, image rejection at 13 MHz | ≤ 2 dB | 1.08 dB | fast_hot | model against four stages extracted |

The narrow start-up, both toggles of the mode pin and the rejection after each share one transient (the mode bench), with the mode pin driven through 1 kΩ with 1 ns edges. Its narrow start-up segment is 20 µs, not the 50 µs of the wide start-up, to hold its CPU time, and mode_return stands in for the longer run. Run alone for 53 µs at narrow=1, the startup bench gave the same settling, 6.39 µs at slow_cold and 0.76 µs at fast_hot (`signoff sim` at e1ab2c9). The rejection after a toggle is read in that one copy from desired tones at 7, 9, 11 and 13 MHz beside image tones at 8 and 12 MHz, with the desired gain at 8 and 12 MHz interpolated between its neighbours. Its settled values lie within 0.75 dB of the AC figures at all three corners in both modes.

### Noise, linearity and the ripple budget

These are stated and not judged (datasheet, sections Noise, Linearity and dynamic range, and Supply rejection).

| Figure | Wide | Narrow | Where | Netlist |
|---|---|---|---|---|
| input-referred noise over the band, .noise estimate, without the 1 kΩ sources' own | 156.9 µV rms (6 to 26 MHz) | 160.7 µV rms (3 to 13 MHz) | tt | four stages extracted |
| the same, highest corner | 178.1 µV rms | 184.6 µV rms | fast_hot | four stages extracted |
| input 1 dB compression, one tone at 16 / 8 MHz | 0.095 V peak | 0.069 V peak | slow_cold | model |
| the same on the chain (`make compression`) | 0.228 V peak | 0.191 V peak | slow_cold | four stages extracted |
| input IIP3 per tone | 0.228 V | 0.164 V | slow_cold | model |
| ripple over 100 samples (`make ripple100`), worst at 1 / 20 MHz | 44.7 / 34.7 dB | 42.7 / 26.7 dB | tt | four stages extracted |
| the same, samples under the goal of 46 / 40 dB | 2 / 19 of 100 | 11 / 78 of 100 | tt | four stages extracted |

The noise comes from `make noise` in the CI run above, the model figures from its model benches, and the other two rows from the named targets at 4d1cb3a.

Five faults are planted by signoff in copies of the project, in the faults checks of the same CI run, and each is caught:

| Fault | Kind | Caught by |
|---|---|---|
| stage_hp_follower_gates_swapped | circuit, in the four stage netlists and the layout script | irr, −0.029 to −0.009 dB |
| core_stage4_capacitors_of_stage2 | circuit, moves a model figure | model_irr26, 7.2 to 21.8 dB |
| bias_mode_switch_polarity | circuit, the mode switch of the gm-setting resistor on the wrong polarity | irr_narrow, 20.0 to 32.7 dB |
| layout_follower_gate_on_partner | layout | LVS of pps_stage_16m |
| testctl_stop_bit_unchecked | logic | logic_bench, 255 failed checks |

The follower fault makes the same slip in the four stage netlists and in the layout script's shared signal table, so the copy's layouts still pass LVS and only the simulated chain shows it. The core fault puts the 8.5 MHz stage cell in the core's 30 MHz place, which the model's stage fits do not see. The mode fault closes the switch of the gm-setting resistor's narrow segment in narrow mode and opens it in wide mode, so the narrow band keeps the wide poles.

## The drawn stages

![pps_stages](doc/pps_stages.png)

The four stages are drawn by layout/pps_stages.py, one klayout.db script that places the PDK's PCells one at a time (`make layout` writes build/layout/pps_stage_5m.gds, pps_stage_8m5.gds, pps_stage_16m.gds and pps_stage_30m.gds). They share one floor plan and differ only in their C_H arrays and in the first stage's C_H rail (vss). The cap_cmim units of C_H and of the coupling capacitors sit in four quadrants mirrored about both axes, with the resistor block, the signal and tail arrays and the PMOS loads in the band between them. Each of the twelve signal devices is drawn as two halves placed point-symmetric about the array's centre, so all twelve share one centroid. The four coupling rhigh are six 55 µm segments each, interleaved and joined in metal. The gate drops leave the arrays at their outer coupling unit and run outside them, so that no gate crosses a C_H column of follower sources, and no gate net runs beside its differential partner.

| Stage | C_H units | Area (µm²) | Budget (µm²) | Wiring (fF) | notch tt / slow_cold / fast_hot (dB) |
|---|---|---|---|---|---|
| pps_stage_5m | 8 × 20 of 21.78 µm | 124,020 | 109,000 | 1,758 | 35.2 / 35.5 / 34.9 |
| pps_stage_8m5 | 8 × 12 of 21.54 µm | 85,268 | 78,000 | 1,907 | 34.9 / 35.3 / 34.5 |
| pps_stage_16m | 8 × 6 of 22.16 µm | 57,683 | 56,000 | 1,501 | 34.4 / 34.8 / 34.0 |
| pps_stage_30m | 8 × 4 of 19.75 µm | 46,040 | 46,000 | 1,320 | 33.6 / 33.9 / 33.0 |

Each figure comes from `signoff run signoff/pps_stage_NAME.toml` in the CI run at 4d1cb3a named above (every one ending SIGNOFF PASS), which also reports no DRC errors in the PDK's KLayout deck (density and antenna rules not run) and an LVS match for every stage. The four stages take 313,011 µm² against the 0.289 mm² of their budgets. The 5 and 8.5 MHz stages are over theirs (see Open items). The planted layout fault `layout_follower_gate_on_partner` (tests/faults) puts the gate strap of one low-pass follower on its partner's gate net, and LVS of the 16 MHz stage fails with it.

## Grid of crossings

The chain's AC bench in each mode (irr and irr_narrow), the stage bench and the sum's block bench run at every point of the grid of crossings, and the bias and test-mux block benches at the points that bound their headroom (`make crossings`, configuration crossings/crossings.toml, outside CI): tt devices with typical passives, and ss, ff, sf and fs devices with bcs and with wcs passives, each at −20, 27 and 85 C and at 1.14, 1.2 and 1.26 V, 81 points in all. The record, with every failure, is doc/crossings.rst, written by scripts/crossings.py. Its main figures, with all four stages extracted:

| Figure | Worst | Point |
|---|---|---|
| wide gain at 16 MHz, lowest (specification 3 to 9 dB, budget 3.75 to 8.25 dB) | 3.36 dB | ss, bcs passives, 85 C, 1.14 V |
| wide gain at 16 MHz, highest | 8.59 dB | ff, bcs passives, −20 C, 1.26 V |
| narrow gain at 8 MHz, lowest | 3.43 dB | sf, bcs passives, 85 C, 1.14 V |
| narrow gain at 8 MHz, highest | 8.88 dB | ff, wcs passives, −20 C, 1.26 V |
| points outside the budget's 3.75 to 8.25 dB, wide and narrow | 9 and 10 of 81 | |
| wide image rejection, 6 to 26 MHz, lowest (at least 42 dB) | 42.56 dB | ss, bcs passives, 85 C, 1.14 V |
| narrow image rejection, 3 to 13 MHz, lowest | 42.69 dB | tt, 85 C, 1.14 V |
| each stage's A (stage bench, 1 MHz, wide), spread | −3.66 to −2.30 dB, 1.37 dB wide against ±0.3 dB | sf, bcs, 85 C, 1.14 V to fs, wcs, −20 C, 1.26 V |
| the sum's gain per path (wide), spread | 3.35 to 5.25 dB, 1.89 dB wide against ±0.4 dB | ss, bcs, 85 C, 1.14 V to ff, wcs, −20 C, 1.26 V |
| stage_flat | 0.476 dB | ss, wcs, 85 C, 1.14 V |
| tail and device margins over V_DSsat (wide) | 43 and 65 mV | ss, bcs, 85 C, 1.14 V |
| test-pin current error | −0.79% | ss, bcs, −20 C, 1.14 V |

These come from `make crossings` at commit a3873f8 (386 runs, 5 at a time, 15 min 26 s of wall time); its 213 listed failures are all the spreads of A and of the sum and the 19 points outside the gain budget in the two modes. The sum's larger pairs against supply ripple widened its spread from 1.40 dB and moved the lowest chain gain from 3.61 dB (9bad7f1). They are the only figures here, with the ripple budget, the 100-sample run and the compression check, that do not come from the CI run above, because they run outside CI. The circuits and the benches that the grid runs are the same at 4d1cb3a. The stage, sum, bias and test-mux benches run in wide mode on the grid, where their margins are smallest (at ss, bcs, 85 C and 1.14 V the narrow tails keep 69 mV against 43 mV in wide mode, stage bench with `signoff sim` at that point at e1ab2c9).

The gain's operating point (each stage's gm of the pair and of the diode, the drain conductances, the diode's share, A, and the sum's gm·R) at ten points of the grid, before and after the load change, is in doc/design_notes.rst, from `python3 scripts/gain_points.py` (schematic devices).

## Open items

`signoff/pending` lists what is not met, and every test run prints it. Every locked row that runs is met at the three corners, and every project row but one:

- the narrow 20 MHz ripple row, 28.0 dB at its worst sample against 30 dB (3 of the 30 samples under 30 dB, median 35.3 dB), and with it the Ripple budget's goal of 46 and 40 dB in each mode, which reads 44.7 and 35.6 dB wide and 43.1 and 28.0 dB narrow. The ripple budget (`make ripple-budget`, datasheet) puts what is left in the drawn stages' signal devices, whose arrays would have to be redrawn; the couplings, vcm and the sum were tried (doc/design_notes.rst);
- the chain's gain budget over the grid, 3.36 to 8.59 dB wide and 3.43 to 8.88 dB narrow against the budget's 3.75 to 8.25 dB (inside the specification's 3 to 9 dB at every point), and the spreads of each stage's A (1.37 dB wide over the grid against ±0.3 dB) and of the sum's gain (1.89 dB wide against ±0.4 dB, 1.40 dB before its pairs grew against supply ripple), each after three recorded attempts (doc/design_notes.rst). What is left of A's spread is the ratio of the NMOS and PMOS transconductances and the output conductance, which the plan's constant-gain bias would hold; it is not built;
- the area of the 5 and 8.5 MHz stages, 124,020 and 85,268 µm² against about 109,000 and 78,000 µm², with no attempt yet;
- the test replica's PMOS return mirror, whose devices keep 23 to 45 mV over V_DSsat against the 60 mV of a replica device, after three attempts. The pin current stays within 0.8% of a tail;
- the stretch row iip3, 0.228 V at slow_cold against 0.25 V (model bench in the CI run above), with no attempt made. It gates nothing;
- the model's compression point, 7.6 dB (wide) and 8.8 dB (narrow) under the extracted chain's at slow_cold against the 1 dB that `make compression` allows; the datasheet takes the dynamic range from the transistors;
- the bias, sum, test mux and load, which are not drawn, and with them the locked rows that judge the drawn bias, sum and test mux alone (start-up, 1 MHz ripple, test-pin match) and the core extracted whole (image rejection), which no configuration runs yet.

## Tools

- ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT/ihp-sg13g2`
- KLayout with the PDK's PCells, for the layout script, and Magic and Netgen, which signoff runs for extraction and LVS
- Icarus Verilog (the controller's benches, the model, and d_cosim in ngspice), Yosys with read_slang and OpenROAD with the stock OpenROAD-flow-scripts under `$FLOW_HOME` (the controller's flow)
- Python 3 with numpy, pytest and matplotlib (`requirements.txt`, matplotlib for the datasheet's plots), installed by `make sim` and `make test` into build/venv
- GNU make
- `signoff`, the project's sign-off command. It runs the benches at every corner and over mismatch, holds each figure to the specification's locked limits, runs DRC, LVS and extraction on the drawn stages, plants the faults listed in the configurations, and compares the limits files with the locked copies. Only a last line of `SIGNOFF PASS` is signed off. While rows stand in `signoff/pending`, a run of `signoff/pawphase.toml` ends with `SIGNOFF OPEN`.

`.ci/run` installs make from Debian, checks that ngspice, KLayout, Magic, Netgen, Icarus, Yosys, OpenROAD, signoff, the PDK and the stock flow are present, and runs `make test`, which creates the Python environment. It prints the wall time and the CPU time (user and system, children included) of `make test`, which were 1221 s and 101.6 CPU-minutes on 8 cores in the run quoted above (with other simulations sharing the machine) and 880 s and 87.7 CPU-minutes in the second run at 2cdc0cc on a quiet machine, against the budget of 30 minutes and 150 CPU-minutes. The spec check took 926 and 626 s of those and the faults check 129 and 114 s. The noise benches at the three corners (`make noise`, part of `make test`), the model's compression sweeps and narrow IIP3, and the longer wide-mode settling of the ripple transient came with this landing. The narrow rows came with economies: the narrow ripple rows take the AC ratio with one two-sample transient as their check, the narrow test pin runs one selection, the narrow start-up and both mode changes share one run, the narrow model figure has a bench of its own so that the model fault reruns only the wide one, and the irr, idd and startup benches now run with KLU, which gives the same figures in 40 to 50% less time.

## What sets this design apart

The stage is the follower-and-capacitor stage of the reference letter (Yin et al., "A novel CMOS active polyphase filter with wideband and low-power for GNSS receiver", IEICE Electronics Express, section 2), rebuilt so that every transconductor output is a drain. The letter returns C_H to the output node, which loads every output with the high-pass admittance and would cost about 20 dB over four stages. Here the high-pass current is the drain current of a source follower whose C_H returns to a rail, and the low-pass current is a common-source device's drain less a follower's drain on the opposite input. Every output node sees only drains and its diode-connected PMOS load, so each stage's gain gm1/gmL is flat across the band (stage bench in the CI run above: 0.31 dB worst stage from 1 to 30 MHz at tt and 0.44 dB at slow_cold, with all four stages extracted).

Supply ripple is kept common-mode. Every signal node hangs from vdd through a PMOS diode, every C_H returns to the rail that its follower's gate follows (vss in the first stage, whose gates see the ground-referenced mixer, and vdd in the later ones), every tail and vcm hang from vss through the cascoded mirror tree, and the coupling networks into each stage are matched, with every coupling rhigh at least 650 µm². Only mismatch turns ripple into a differential signal.

## Blocks

| Cell | File | Function |
|---|---|---|
| pps_bias | cells/pps_bias.sp | constant-gm core with its rppd resistor, start-up, cascoded PMOS mirror tree with one leg per block, vcm; `narrow` switches the gm-setting resistor, the vcm drop and the two cascode drops |
| pps_stage_5m, pps_stage_8m5, pps_stage_16m, pps_stage_30m | cells/pps_stage_*.sp, layout/pps_stages.py | the four polyphase stages, fixed cells that differ only in C_H and its rail, all drawn |
| pps_sum | cells/pps_sum.sp | I/Q sum with rppd loads, switched with `narrow` to keep its gain |
| pps_testmux | cells/pps_testmux.sp | tail replica returned to the pin through a cascoded PMOS mirror, output common mode and diode-gate tap onto the test pin |
| pps_load | cells/pps_load.sp | replica of the receiver's input pair, a bench load fed from its own supply |
| pawphase_core | cells/pawphase_core.sp | top level, included by the benches |
| pps_testctl | rtl/pps_testctl.sv, flow/ | test-mode controller, 19-bit serial frame, drives en_ib, en_cm and en_vg |
| pawphase_model | rtl/pawphase_model.sv | real-number model of the chain in both modes, each stage's I and Q inputs fitted per corner and mode by scripts/model_bench.py |

pawphase_core's ports are listed below. iref_load and vcm bias the receiver's input pair, which is AC-coupled to vcm like a stage.

| Port | Function |
|---|---|
| inp_i, inn_i, inp_q, inn_q | quadrature IF from the mixer, AC-coupled inside |
| outp, outn | I+Q sum to the receiver |
| test | test pin |
| en_ib, en_cm, en_vg | test-mux selects from the test controller, active high, at most one at a time |
| narrow | mode: 0 is wide (poles 5 to 30 MHz, band 6 to 26 MHz) and the default, 1 is narrow (poles at half, band 3 to 13 MHz); a static register bit of the SoC in the same 1.2 V domain |
| iref_load | one unit current for the receiver's input pair, which follows the mode (30.5 µA wide and 11.4 µA narrow at tt) |
| vcm | common-mode level for the receiver's coupling networks |
| vdd, vss | 1.14 to 1.26 V supply |

The datasheet is doc/datasheet.rst. The design review and its coverage are in doc/design_review.rst, the design failures met on the way in doc/design_notes.rst, and the test controller's serial frame in doc/test_controller.rst.

## Release

`signoff run --release` judges the locked rows only, and does not read the project's own items in `signoff/pending`, so what stands between the project and a release is those items. The return mirror and the three budgets of the gain over the grid (the chain's window, each stage's A and the sum) have three recorded attempts and their best figures, so they may stand at a release as unmet. The narrow 20 MHz ripple row, the ripple budget and the stages' area have no attempt yet, and the linearity and noise figures and the undrawn blocks, with the four locked rows that judge them drawn, are not built, so those hold the release. `signoff run --release` was not run on this revision.
