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

Every figure below is from the schematic (no layout is drawn yet), with junction areas and estimated wire loads, from the run `signoff run signoff/pawphase.toml` that `make test` and CI make. The worst corner of tt, slow_cold and fast_hot is given, and the mismatch rows take the worst of 30 fixed-seed samples at tt.

| Row | Limit | Figure | Where |
|---|---|---|---|
| func_typ: image rejection of the whole circuit from power-up, transient | ≥ 36 dB | 42.5 dB | tt |
| func: the same at every corner | ≥ 36 dB | 41.3 dB | fast_hot |
| irr: image rejection, 6 to 26 MHz, AC | ≥ 36 dB | 41.3 dB | tt |
| irr_mismatch: image rejection at 16 MHz | ≥ 30 dB | 39.4 dB | tt, 30 samples |
| gain: desired gain at 16 MHz | 3 to 9 dB | 4.43 to 6.45 dB | fast_hot to slow_cold |
| ripple_1mhz: rejection of 50 mV vdd ripple | ≥ 40 dB | 45.9 dB | tt, 30 samples |
| ripple_20mhz | ≥ 30 dB | 38.0 dB | tt, 30 samples |
| startup_settle: every tail within 1% after a 2 µs ramp | ≤ 10 µs | 5.3 µs | slow_cold |
| startup_nonzero: smallest tail current | ≥ 10 µA | 21.2 µA | slow_cold |
| testpin: pin current at 0.3 V against a tail | ≤ 3% | 1.63% | fast_hot |
| testpin_cm: output common mode into 1 MΩ | ≤ 2% | 0.08% | slow_cold |
| testpin_vg: diode gate into 1 MΩ | ≤ 2% | 0.14% | slow_cold |
| idd: supply current | ≤ 2.5 mA | 1.94 mA | tt |
| stage_flat: a stage's gain, 1 against 30 MHz | ≤ 0.5 dB | 0.52 dB, unmet | fast_hot |

The model, the test controller and the drawn 16 MHz stage are not built yet, so their rows (model_irr26, iip3, logic_bench, logic_reset and the flow rows) stand in `signoff/pending` with stage_flat. That list is printed at the end of every test run.

## Commands

```
make sim     # the main benches at tt (CORNER=slow_cold or fast_hot for others), one table of figures
make test    # the measurement tests, then signoff run on every configuration in signoff/
```

`make blocks` runs the block benches in benches/blocks, and `make cases` writes the known-answer tables in tests/cases again.

## Tools

- ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT/ihp-sg13g2`
- Python 3 with numpy and pytest (`requirements.txt`)
- GNU make
- `signoff`, the project's sign-off command. It runs the benches at every corner and over mismatch, holds each figure to the specification's locked limits, plants the faults listed in `signoff/pawphase.toml`, and compares `signoff/pawphase.limits.toml` with the locked copy. Only a last line of `SIGNOFF PASS` is signed off. While rows stand in `signoff/pending`, a run ends with `SIGNOFF OPEN`.

`.ci/run` installs make from Debian and the Python packages into a virtual environment, checks that ngspice and signoff are present, and runs `make test`.

## What sets this design apart

The stage is the follower-and-capacitor stage of the reference letter (Yin et al., "A novel CMOS active polyphase filter with wideband and low-power for GNSS receiver", IEICE Electronics Express, section 2), rebuilt so that every transconductor output is a drain. The letter returns C_H to the output node, which loads every output with the high-pass admittance and would cost about 20 dB over four stages. Here the high-pass current is the drain current of a source follower whose C_H returns to a rail, and the low-pass current is a common-source device's drain less a follower's drain on the opposite input. Every output node sees only drains and its diode-connected PMOS load, so each stage's gain gm1/gmL is flat across the band (schematic, stage bench at tt: 0.27 dB worst stage from 1 to 30 MHz).

Supply ripple is kept common-mode. Every signal node hangs from vdd through a PMOS diode, every C_H returns to the rail that its follower's gate follows (vss in the first stage, whose gates see the ground-referenced mixer, and vdd in the later ones), every tail and vcm hang from vss through the cascoded mirror tree, and the coupling networks into each stage are matched, with every coupling rhigh at least 650 µm². Only mismatch turns ripple into a differential signal.

## Blocks

| Cell | File | Function |
|---|---|---|
| pps_bias | cells/pps_bias.sp | constant-gm core with its rppd resistor, start-up, cascoded PMOS mirror tree with one leg per block, vcm |
| pps_stage | cells/pps_stage.sp | one polyphase stage (5, 8.5 and 30 MHz), C_H and its return rail set by parameters |
| pps_stage_16m | cells/pps_stage_16m.sp | the 16 MHz stage with fixed values, to be drawn |
| pps_sum | cells/pps_sum.sp | I/Q sum with rppd loads |
| pps_testmux | cells/pps_testmux.sp | tail replica, output common mode and diode-gate tap onto the test pin |
| pps_load | cells/pps_load.sp | replica of the receiver's input pair, a bench load fed from its own supply |
| pawphase_core | cells/pawphase_core.sp | top level, included by the benches |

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

The design review and its coverage are in doc/design_review.rst, the design failures met on the way in doc/design_notes.rst, and the test controller's serial frame in doc/test_controller.rst.
