# pawphase

pawphase is a four-stage active polyphase filter for the low-IF GNSS receiver of a wearable SoC, on IHP SG13G2 (sg13_lv devices, cap_cmim, rppd, rhigh). It takes the quadrature IF from the mixer (I and Q, each differential), passes the desired sequence, rejects the image sequence from 6 to 26 MHz, and sums I and Q into one differential output for the receiver's transconductor. It runs from 1.14 to 1.26 V and -20 to 85 C on a rail that it shares with the application processor, so supply ripple from that logic is the main hazard.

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

## Results

The figures below come from one run of `.ci/run` (which runs `make test`, that is the measurement tests and then `signoff run` on each configuration in `signoff/`) in a clean clone at commit 4fdb3f9. Both configurations ended with SIGNOFF PASS. The whole circuit is simulated with the 16 MHz stage extracted from its drawn layout (capacitance only) and every other block from its schematic, with junction areas and estimated wire loads. signoff labels such a mixed run "schematic" in its table, and its report names the five schematic cells, while build/signoff/pawphase/netlists holds the stage as extracted by Magic. The notch row runs on the extracted stage alone. The model rows compare the real-number model, fitted at each corner, with that same mixed netlist. The worst corner of tt, slow_cold and fast_hot is given, and the mismatch rows take the worst of 30 fixed-seed samples at tt. The datasheet (doc/datasheet.rst) gives minimum, typical and maximum of each figure, with plots.

| Row | Limit | Figure | Where | Netlist |
|---|---|---|---|---|
| func_typ: image rejection of the whole circuit from power-up, transient | ≥ 36 dB | 43.8 dB | tt | 16 MHz stage extracted |
| func: the same at every corner | ≥ 36 dB | 43.0 dB | slow_cold | 16 MHz stage extracted |
| irr: image rejection, 6 to 26 MHz, AC | ≥ 36 dB | 42.3 dB | tt | 16 MHz stage extracted |
| irr_mismatch: image rejection at 16 MHz | ≥ 30 dB | 37.7 dB | tt, 30 samples | 16 MHz stage extracted |
| gain: desired gain at 16 MHz | 3 to 9 dB | 4.57 to 6.76 dB | fast_hot to slow_cold | 16 MHz stage extracted |
| ripple_1mhz: rejection of 50 mV vdd ripple | ≥ 40 dB | 49.1 dB | tt, 30 samples | 16 MHz stage extracted |
| ripple_20mhz | ≥ 30 dB | 37.1 dB | tt, 30 samples | 16 MHz stage extracted |
| startup_settle: every tail within 1% after a 2 µs ramp | ≤ 10 µs | 5.47 µs | slow_cold | 16 MHz stage extracted |
| startup_nonzero: smallest tail current | ≥ 10 µA | 20.6 µA | slow_cold | 16 MHz stage extracted |
| testpin: pin current at 0.3 V against a tail, enables from pps_testctl in Icarus through d_cosim | ≤ 3% | 0.044% | fast_hot | 16 MHz stage extracted |
| testpin_cm: output common mode into 1 MΩ | ≤ 2% | 0.079% | slow_cold | 16 MHz stage extracted |
| testpin_vg: diode gate into 1 MΩ | ≤ 2% | 0.36% | slow_cold | 16 MHz stage extracted |
| idd: supply current | ≤ 2.5 mA | 1.99 mA | tt | 16 MHz stage extracted |
| stage_flat: a stage's gain, 1 against 30 MHz | ≤ 0.5 dB | 0.48 dB | slow_cold | 16 MHz stage extracted |
| headroom_tail: tail V_DS over V_DSsat, at 1.14, 1.2 and 1.26 V | ≥ 40 mV | 64 mV | fast_hot, 1.14 V | 16 MHz stage extracted |
| headroom_device: pair, follower and replica V_DS over V_DSsat, same supplies | ≥ 60 mV | 128 mV | fast_hot, 1.14 V | 16 MHz stage extracted |
| notch: the drawn 16 MHz stage alone, best image rejection from 5 to 50 MHz | ≥ 30 dB | 33.7 dB | fast_hot | extracted |
| model_irr26: model against transistors, image rejection at 26 MHz | ≤ 2 dB | 0.37 dB | tt | model against 16 MHz stage extracted |
| iip3 (stretch): input IIP3 per tone, 15.9 and 16.1 MHz | ≥ 0.25 V | 0.174 V, unmet (0.224 V at tt, 0.334 V at fast_hot) | slow_cold | model |
| logic_bench: failed checks around the model | 0 | 0 of 30,235 | Icarus | RTL |
| logic_reset: outputs unknown after reset | 0 | 0 | Icarus | RTL |
| flow_setup: worst setup slack, slow and fast, 5% derate | ≥ 0 ns | 57.18 ns | stock OpenROAD flow | routed |
| flow_hold: worst hold slack, same | ≥ 0 ns | 0.096 ns | stock OpenROAD flow | routed |
| flow_violations: routing, antenna, electrical and DRC | 0 | 0 | stock OpenROAD flow | routed |

The rows stage_flat, headroom_tail and headroom_device are the project's own, and testpin_cm and testpin_vg too. The others are the specification's locked rows. iip3 is a stretch row, printed and gating nothing.

Four faults are planted by signoff in copies of the project, in the faults checks of the same CI run, and each is caught:

| Fault | Kind | Caught by |
|---|---|---|
| stage_hp_follower_gates_swapped | circuit | irr, −7.57 to −7.54 dB |
| core_stage4_capacitors_of_stage2 | circuit, moves a model figure | model_irr26, 7.0 to 22.9 dB |
| layout_follower_gate_on_partner | layout | LVS of pps_stage_16m |
| testctl_stop_bit_unchecked | logic | logic_bench, 255 failed checks | At the start-up row the drawn stage's tails are watched through the bias leg that feeds their gate line, because extracted devices are renumbered.

## The drawn 16 MHz stage

![pps_stage_16m](doc/pps_stage_16m.png)

pps_stage_16m is drawn by layout/pps_stage_16m.py, a klayout.db script that places the PDK's PCells one at a time (`make layout` writes build/layout/pps_stage_16m.gds). The 64 cap_cmim units of C_H and the coupling capacitors sit in four quadrants mirrored about both axes, with the resistor block, the signal and tail arrays and the PMOS loads in the band between them. Each of the twelve signal devices is drawn as two halves placed point-symmetric about the array's centre, so all twelve share one centroid. The four coupling rhigh are six 55 µm segments each, interleaved and joined in metal.

| Figure | Value | Run |
|---|---|---|
| Area | 197.06 × 285.56 µm, 56,272 µm² against 60,000 µm² | `signoff run signoff/pps_stage_16m.toml` in the same CI run |
| DRC | no errors in the PDK's KLayout deck (density and antenna rules not run) | same |
| LVS | match | same |
| Wiring capacitance | 1,468 fF | same, extracted |
| notch | 34.2 dB at tt, 34.5 dB at slow_cold, 33.7 dB at fast_hot | same, extracted |

The planted layout fault `layout_follower_gate_on_partner` (tests/faults) puts the gate strap of one low-pass follower on its partner's gate net, and LVS fails with it.

## Crossings

Each block's shortest bench, and the whole chain's AC bench, was run once outside CI at the crossings of the specification's ranges: slow and cold at both supplies, fast and hot at 1.14 V, and ss and ff devices against bcs and wcs passives at both temperature ends (`make crossings`, configuration crossings/crossings.toml). The record, with every figure, is doc/crossings.rst, written by scripts/crossings.py. Its worst cases are below, with the schematic blocks and the extracted 16 MHz stage.

| Figure | Worst | Crossing |
|---|---|---|
| gain at 16 MHz (3 to 9 dB) | 2.01 dB, unmet | ss, bcs passives, 85 C, 1.14 V |
| gain at 16 MHz, highest | 8.58 dB | ff, wcs passives, -20 C, 1.14 V |
| image rejection, 6 to 26 MHz | 42.3 dB | ss, bcs passives, 85 C, 1.14 V |
| tail margin over V_DSsat | 43 mV | ss, bcs passives, 85 C, 1.14 V |
| pair, follower and replica margin | 64 mV | ss, bcs passives, 85 C, 1.14 V |
| stage_flat | 0.48 dB | slow_cold |
| the 16 MHz stage's own best rejection | 32.9 dB | ss, bcs passives, 85 C, 1.14 V |
| test-pin current error | 0.79% | ss, bcs passives, -20 C, 1.14 V |

## Open items

`signoff/pending` lists what is not met, and every test run prints it. Every locked row runs and is met. Three project items stay open:

- the gain at the ss, bcs, 85 C, 1.14 V crossing, 2.01 dB against 3 dB after two attempts (irr bench in the crossings record, 16 MHz stage extracted). The chain's gain spreads from 2.0 to 8.6 dB over the crossings, wider than the 3 to 9 dB window;
- the test replica's PMOS return mirror, whose devices keep 23 to 45 mV over V_DSsat against the 60 mV of a replica device, after three attempts (stage bench's mirror_margin_min_v at the corners in the CI run above and at the crossings in the crossings record). The pin current stays within 0.8% of a tail at every corner and crossing;
- the stretch row iip3, 0.174 V at slow_cold against 0.25 V (model bench in the CI run above), with no attempt made yet. It gates nothing.

 `signoff run signoff/pawphase.toml --release` reports what stands between the project and a release (see the end of this page).

## Commands

```
make sim         # the main benches at tt (CORNER=slow_cold or fast_hot for others), one table of figures
make test        # the measurement tests, then signoff run on every configuration in signoff/
```

These two do all the set-up on a fresh machine that has the tools below. Each builds the drawn stages' GDS (`make layout`), compiles the test controller for d_cosim (`make testctl`), and creates the Python environment build/venv from requirements.txt (with the system's packages visible), which comes first on the path of the benches' post scripts. `make sim` writes signoff's output to build/sim.log and its runs to build/sim, and exits non-zero when a bench fails or gives no figures. It runs the benches in parallel on JOBS cores (every core by default).

```
make layout      # the four drawn stages into build/layout/
make crossings   # the chain and each block's shortest bench over the grid of crossings, written to doc/crossings.rst (outside CI)
make flow        # the test-mode controller through the stock OpenROAD flow, with its slack and violations
make plots       # the datasheet's plots in doc/plots, from the last signoff run of signoff/pawphase.toml
```

`make venv` builds the Python environment alone, `make blocks` runs the block benches in benches/blocks, `make layout-png` draws doc/pps_stages.png from the built layout, and `make cases` writes the known-answer tables in tests/cases again.

## Tools

- ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT/ihp-sg13g2`
- KLayout with the PDK's PCells, for the layout script, and Magic and Netgen, which signoff runs for extraction and LVS
- Icarus Verilog (the controller's benches, the model, and d_cosim in ngspice), Yosys with read_slang and OpenROAD with the stock OpenROAD-flow-scripts under `$FLOW_HOME` (the controller's flow)
- Python 3 with numpy, pytest and matplotlib (`requirements.txt`, matplotlib for the datasheet's plots)
- GNU make
- `signoff`, the project's sign-off command. It runs the benches at every corner and over mismatch, holds each figure to the specification's locked limits, runs DRC, LVS and extraction on the drawn stage, plants the faults listed in the configurations, and compares the limits files with the locked copies. Only a last line of `SIGNOFF PASS` is signed off. While rows stand in `signoff/pending`, a run of `signoff/pawphase.toml` ends with `SIGNOFF OPEN`.

`.ci/run` installs make from Debian and the Python packages into a virtual environment, checks that ngspice, KLayout, Magic, Netgen, Icarus, Yosys, OpenROAD, signoff, the PDK and the stock flow are present, and runs `make test`. The CI run quoted above took 11 min 40 s on 8 cores (make test 691 s).

## What sets this design apart

The stage is the follower-and-capacitor stage of the reference letter (Yin et al., "A novel CMOS active polyphase filter with wideband and low-power for GNSS receiver", IEICE Electronics Express, section 2), rebuilt so that every transconductor output is a drain. The letter returns C_H to the output node, which loads every output with the high-pass admittance and would cost about 20 dB over four stages. Here the high-pass current is the drain current of a source follower whose C_H returns to a rail, and the low-pass current is a common-source device's drain less a follower's drain on the opposite input. Every output node sees only drains and its diode-connected PMOS load, so each stage's gain gm1/gmL is flat across the band (stage bench in the CI run above: 0.33 dB worst stage from 1 to 30 MHz at tt, with the 16 MHz stage extracted).

Supply ripple is kept common-mode. Every signal node hangs from vdd through a PMOS diode, every C_H returns to the rail that its follower's gate follows (vss in the first stage, whose gates see the ground-referenced mixer, and vdd in the later ones), every tail and vcm hang from vss through the cascoded mirror tree, and the coupling networks into each stage are matched, with every coupling rhigh at least 650 µm². Only mismatch turns ripple into a differential signal.

## Blocks

| Cell | File | Function |
|---|---|---|
| pps_bias | cells/pps_bias.sp | constant-gm core with its rppd resistor, start-up, cascoded PMOS mirror tree with one leg per block, vcm |
| pps_stage | cells/pps_stage.sp | one polyphase stage (5, 8.5 and 30 MHz), C_H and its return rail set by parameters from cells/stage_values.inc |
| pps_stage_16m | cells/pps_stage_16m.sp, layout/pps_stage_16m.py | the 16 MHz stage with fixed values, drawn |
| pps_sum | cells/pps_sum.sp | I/Q sum with rppd loads |
| pps_testmux | cells/pps_testmux.sp | tail replica returned to the pin through a cascoded PMOS mirror, output common mode and diode-gate tap onto the test pin |
| pps_load | cells/pps_load.sp | replica of the receiver's input pair, a bench load fed from its own supply |
| pawphase_core | cells/pawphase_core.sp | top level, included by the benches |
| pps_testctl | rtl/pps_testctl.sv, flow/ | test-mode controller, 19-bit serial frame, drives en_ib, en_cm and en_vg |
| pawphase_model | rtl/pawphase_model.sv | real-number model of the chain, fitted per corner by scripts/model_bench.py |

pawphase_core's ports are listed below. iref_load and vcm bias the receiver's input pair, which is AC-coupled to vcm like a stage.

| Port | Function |
|---|---|
| inp_i, inn_i, inp_q, inn_q | quadrature IF from the mixer, AC-coupled inside |
| outp, outn | I+Q sum to the receiver |
| test | test pin |
| en_ib, en_cm, en_vg | test-mux selects from the test controller, active high, at most one at a time |
| iref_load | one unit current (30 µA at tt) for the receiver's input pair |
| vcm | common-mode level for the receiver's coupling networks |
| vdd, vss | 1.14 to 1.26 V supply |

The datasheet is doc/datasheet.rst. The design review and its coverage are in doc/design_review.rst, the design failures met on the way in doc/design_notes.rst, and the test controller's serial frame in doc/test_controller.rst.

## Release

`signoff run --release` on both configurations, run on the clean clone of 4fdb3f9 after its CI run, ended with SIGNOFF PASS for pawphase (22 of 22 spec items, 3 of 3 faults) and for pps_stage_16m. It judges the locked rows, and every row that gates is met, while the stretch row iip3 is printed unmet and gates nothing. It does not read the project's own items in `signoff/pending`, so what still stands between the project and a release is those items. The return mirror has three recorded attempts and its best figure, so it may stand at a release as unmet. The gain at the ss, bcs, 85 C, 1.14 V crossing has two recorded attempts, so it holds the release until a third attempt or a change of design narrows the gain's spread over the crossings.
