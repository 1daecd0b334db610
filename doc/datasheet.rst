pawphase datasheet
==================

pawphase is a four-stage active polyphase filter for a low-IF GNSS receiver on
IHP SG13G2. It takes the quadrature IF from the mixer (I and Q, each
differential), passes the desired sequence, rejects the image sequence from 6 to
26 MHz by at least 36 dB, and sums I and Q into one differential output for the
receiver's first transconductor. It shares a 1.2 V rail with logic, so its
circuits are built to keep supply ripple common-mode. A serial test-mode
controller puts a bias-current replica, the output common mode or a diode-load
gate voltage on one test pin, so that a tester can read the bias without an RF
source.

Every figure below names its run and says whether it comes from the model, the
schematic or an extracted layout. Unless a row says otherwise, figures come from
the run of ``.ci/run`` on a clean clone of commit 4fdb3f9 (``signoff run signoff/pawphase.toml`` and ``signoff/pps_stage_16m.toml``, both ending SIGNOFF PASS). In that run the whole circuit is simulated in ngspice with the 16 MHz
stage extracted from its drawn layout (capacitance only) and every other block
from its schematic, with junction areas and estimated wire loads. The tables
call this netlist *16 MHz stage extracted*.

Block diagram
-------------

::

   inp_i,inn_i ─┐   ┌────────┐   ┌────────┐   ┌────────┐   ┌────────┐   ┌───────┐
   inp_q,inn_q ─┴──▶│ stage  │──▶│ stage  │──▶│ stage  │──▶│ stage  │──▶│  sum  │──▶ outp,outn
                    │ 5 MHz  │   │ 8.5 MHz│   │ 16 MHz │   │ 30 MHz │   │  I+Q  │
                    └───▲────┘   └───▲────┘   └───▲────┘   └───▲────┘   └───▲───┘
     ┌──────────────┐   │ iref,vcm   │            │            │            │
     │ constant-gm  │───┴────────────┴────────────┴────────────┴────────────┘
     │ bias, mirror │──▶ iref_load, vcm (receiver's input pair)
     │ tree, vcm    │
     └──────────────┘      ┌─────────────┐   en_ib, en_cm, en_vg   ┌─────────────┐
                           │  test mux   │◀────────────────────────│ pps_testctl │◀── test_clk,
                           └──────┬──────┘                         └─────────────┘    test_sdi,
                                  ▼ test                                              test_rst_n

Each stage is a pair of first-order sections. The high-pass transconductor is a
source follower driving C_H, and the low-pass transconductor is a cross-coupled
common-source pair, with diode-connected PMOS loads. Each stage's inputs are
AC-coupled through matched cap_cmim capacitors into rhigh resistors returned to
vcm. The poles sit at 5, 8.5, 16 and 30 MHz at typical. The 16 MHz stage, which
forms the chain's null in the middle of the band, is drawn with common-centroid
signal devices and capacitor arrays.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - inp_i, inn_i, inp_q, inn_q
     - in
     - quadrature IF from the mixer, AC-coupled inside (Q leads I for the
       desired sequence)
   * - outp, outn
     - out
     - I+Q sum, to the receiver's input pair
   * - iref_load
     - out
     - one unit current (30 µA at tt) for the receiver's input pair
   * - vcm
     - out
     - common-mode level for the receiver's coupling networks
   * - test
     - analog
     - test pin, high impedance in normal operation
   * - test_clk, test_sdi, test_rst_n
     - in
     - test-mode controller (pps_testctl): serial clock up to 10 MHz, serial
       data, asynchronous reset, active low
   * - vdd, vss
     - supply
     - 1.14 to 1.26 V

pps_testctl drives the core's en_ib, en_cm and en_vg, which are internal to the
IP.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply vdd
     - 1.14
     - 1.2
     - 1.26
     - V
   * - Temperature
     - -20
     - 27
     - 85
     - °C
   * - Source impedance of each input
     -
     - 1
     -
     - kΩ
   * - Load
     -
     - the receiver's input pair (pps_load)
     -
     -

The corners are tt (1.2 V, 27 °C), slow_cold (ss devices, wcs passives, 1.14 V,
-20 °C) and fast_hot (ff devices, bcs passives, 1.26 V, 85 °C). Mismatch rows
take 30 fixed-seed samples at tt.

Electrical characteristics
--------------------------

Typical is the tt corner, and minimum and maximum are taken over tt, slow_cold
and fast_hot. Mismatch rows give the worst, the median and the best of 30
samples at tt. The right-hand column gives the netlist. *Extracted* means the 16
MHz stage extracted and every other block from its schematic. *Model* means the
real-number model with its parameters fitted at that corner. Bench names are
those of signoff/pawphase.toml.

.. list-table::
   :header-rows: 1
   :widths: 30 20 9 9 9 7 16

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Netlist
   * - Image rejection, 6 to 26 MHz (irr)
     - AC, 1 kΩ sources
     - 42.3
     - 42.3
     - 43.5
     - dB
     - extracted
   * - Image rejection, whole circuit from power-up (func)
     - transient, tones at 6, 11, 17, 26 MHz
     - 43.0
     - 43.8
     - 43.8
     - dB
     - extracted
   * - Image rejection at 16 MHz over mismatch (irr)
     - 30 samples, tt
     - 37.7
     - 48.8 (median)
     - 66.6
     - dB
     - extracted
   * - Desired-signal gain at 16 MHz (irr)
     - differential out over differential I in
     - 4.57
     - 6.38
     - 6.76
     - dB
     - extracted
   * - Supply ripple rejection at 1 MHz (ripple)
     - 50 mV on vdd, 30 samples, tt
     - 49.1
     - 56.8 (median)
     - 76.8
     - dB
     - extracted
   * - Supply ripple rejection at 20 MHz (ripple)
     - 50 mV on vdd, 30 samples, tt
     - 37.1
     - 46.4 (median)
     - 55.2
     - dB
     - extracted
   * - Start-up, every tail within 1% (startup)
     - after a 2 µs ramp
     - 1.12
     - 3.01
     - 5.47
     - µs
     - extracted
   * - Smallest tail current after start-up (startup)
     - 
     - 20.6
     - 29.8
     - 44.8
     - µA
     - extracted
   * - Supply current (idd)
     - normal operation, tt only
     - 
     - 1.99
     - 
     - mA
     - extracted
   * - Test-pin current error (testpin)
     - pin at 0.3 V, against a tail
     - 0.0028
     - 0.0028
     - 0.044
     - %
     - extracted
   * - Output common mode on the pin (testpin)
     - into 1 MΩ
     - 0.057
     - 0.067
     - 0.079
     - %
     - extracted
   * - Diode gate on the pin (testpin)
     - into 1 MΩ
     - 0.030
     - 0.068
     - 0.36
     - %
     - extracted
   * - A stage's gain flatness, 1 to 30 MHz (stage)
     - worst of four stages
     - 0.33
     - 0.33
     - 0.48
     - dB
     - extracted
   * - Tail V_DS over V_DSsat (stage)
     - at 1.14, 1.2 and 1.26 V
     - 64
     - 87
     - 99
     - mV
     - extracted
   * - Pair, follower and replica V_DS over V_DSsat (stage)
     - at 1.14, 1.2 and 1.26 V
     - 128
     - 232
     - 317
     - mV
     - extracted
   * - Input IIP3 per tone (model)
     - tones at 15.9 and 16.1 MHz
     - 0.174
     - 0.224
     - 0.334
     - V peak diff.
     - model
   * - Model against transistors, image rejection at 26 MHz (model)
     - same corner
     - 0.19
     - 0.37
     - 0.37
     - dB
     - model and extracted

The tail and device margins take every corner at each of the three supplies,
and the typical entry is tt at 1.2 V. The gain of 4.57 dB is at fast_hot and
6.76 dB at slow_cold. The start-up row watches every tail of the schematic
stages, and the drawn stage's tails through the bias leg that feeds them,
because extracted devices are renumbered.

Input IIP3 is a stretch figure of 0.25 V. It is met at fast_hot only, and
misses at tt (0.224 V) and slow_cold (0.174 V). The fitted cubic terms of the
stages' pairs are largest at slow_cold (8.4 to 9.2 per V², against 2.9 to 3.0
at fast_hot).

Image rejection and gain
------------------------

The plots in this datasheet are drawn by scripts/datasheet_plots.py
(``make plots``) from the run folders of the CI run named above, and the
electrical table takes its minimum, typical and maximum from the same script's
``--table`` output.

.. image:: plots/irr_corners.png

Image rejection is the desired-sequence gain over the image-sequence gain at the
same frequency, from an AC run with quadrature sources through 1 kΩ (irr bench).
Gain is the differential output over the differential voltage at the I input
pins. The figure shows the three corners of that run.

.. image:: plots/irr_mismatch.png

Over the 30 mismatch samples the 16 MHz rejection spreads as shown. Each
sample's full curve is drawn as a thin line.

Supply rejection
----------------

.. image:: plots/ripple.png

Ripple rejection is the desired-signal gain over the supply-to-differential
gain at the ripple frequency. The points are the ripple bench's transients with
50 mV on vdd at 1 and 20 MHz, correlated over whole periods, and the lines are
its AC runs of the same samples.

Start-up
--------

.. image:: plots/startup.png

After a 2 µs supply ramp, every tail current in the chain settles within 1% of
its final value well before the 10 µs limit at each corner, and none stays at
zero (startup bench).

Test mode
---------

The controller leaves reset with every enable low, which is normal operation.
The tester selects one test-mux input by shifting a 19-bit frame on test_sdi,
most significant bit first, on the rising edge of test_clk: the key 0xA5C3, a
2-bit code and a stop bit that must be 1.

.. list-table::
   :header-rows: 1

   * - Code
     - Selection
     - The tester reads
   * - 00
     - none
     - pin open
   * - 01
     - en_ib, tail replica
     - pin current with the pin held at 0.3 V, one tail's current
   * - 10
     - en_cm, output common mode
     - pin voltage into 1 MΩ
   * - 11
     - en_vg, first-stage diode gate
     - pin voltage into 1 MΩ

Every enable drops at the frame's first bit, and the new one rises at the
stop bit, with no further clock. A wrong key, code 00 or a stop bit of 0 leaves
all enables low. Nineteen clocks with test_sdi low resynchronise a tester that
lost count. The full protocol is in the test controller's own document.

The controller and its checks, all from the same run:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - Failed checks of the self-checking bench around the model
     - 0 of 30,235
     - logic bench (Icarus)
   * - Outputs unknown after reset
     - 0
     - logic bench (Icarus reset test)
   * - Worst setup slack, slow and fast libraries, 5% derate
     - 57.18 ns
     - flow bench (stock OpenROAD flow, routed)
   * - Worst hold slack, same
     - 0.096 ns
     - flow bench
   * - Routing, antenna, electrical and DRC violations
     - 0
     - flow bench
   * - Cells, area
     - 151 cells, 2,533 µm² on a 150 × 150 µm die
     - flow bench

In the testpin bench the controller runs in Icarus inside the whole-circuit
transient (ngspice's d_cosim) and raises en_ib, en_cm and en_vg from frames that
the bench shifts at 10 MHz, each at the stop bit's rising edge.

Real-number model
-----------------

pawphase_model (rtl/pawphase_model.sv) is a SystemVerilog real-number model of
the chain, clocked at 2 GHz. Each stage is written as its two transconductors.
The follower's high-pass current is H_H = A(s + ωz)/(s + ωp), with the floor
ωz = gd0/C_H, and the low-pass output is the common-source pair's A·x less
H_H, so H_L = A − H_H and the null sits at ωp − ωz. Each stage also carries its
input coupling corner, its Q path's gain and phase error, a cubic term on the
pair's current, the load's doublet near the pole, and an output pole near
300 MHz. The sum has a gain and a cubic term. The three enables drive a test
output that reads as the tester would.

The model bench fits every parameter at the corner it runs at from AC and
two-tone runs of each stage and of the sum, runs the model in Icarus, and runs
the transistor chain's AC at 26 MHz.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Poles, 5 / 8.5 / 16 / 30 MHz stages (MHz)
     - 5.14 / 8.80 / 16.39 / 30.91
     - 4.13 / 7.08 / 13.21 / 24.86
     - 6.49 / 11.09 / 20.63 / 38.96
   * - High-pass floor ωz/ωp (%)
     - 3.38 to 3.50
     - 3.29 to 3.44
     - 3.52 to 3.62
   * - Stage gain A
     - 0.854 to 0.867
     - 0.880 to 0.891
     - 0.799 to 0.813
   * - Sum gain per path
     - 1.107
     - 1.100
     - 1.116
   * - Image rejection at 26 MHz, model
     - 44.11 dB
     - 44.23 dB
     - 43.84 dB
   * - Image rejection at 26 MHz, transistors (extracted)
     - 43.74 dB
     - 44.04 dB
     - 43.52 dB
   * - Input IIP3 per tone, model
     - 0.224 V
     - 0.174 V
     - 0.334 V

The planted fault core_stage4_capacitors_of_stage2 gives the 30 MHz stage the
8.5 MHz stage's C_H in the core, which the stage fits do not see. The model
then parts from the transistors by 7.0 to 22.9 dB at 26 MHz in the faults
check of the same run, and the model_irr26 row fails.

Area
----

.. image:: pps_stage_16m.png

Only the 16 MHz stage is drawn. It measures 197.06 × 285.56 µm (56,272 µm²
against its budget of 60,000 µm²), with no DRC errors in the PDK's KLayout deck
and an LVS match (``signoff run signoff/pps_stage_16m.toml`` in that run). Its
extracted wiring adds 1,468 fF. The other blocks are not drawn, so the IP's
total area is not measured.

Crossings and mismatch
----------------------

Beyond the three corners, each block's shortest bench and the chain's AC bench
were run once outside CI at the crossings of the specification's ranges (slow
and cold at both supplies, fast and hot at 1.14 V, and ss and ff devices against
bcs and wcs passives at both temperature ends). The record is in the crossings
document (``make crossings``, run outside CI with the 16 MHz stage extracted
and the other blocks from their schematics). Image rejection stays at 42.3 dB or more at every
crossing and the headroom budget is met at each of them. The gain at 16 MHz
spreads from 2.01 dB (ss, bcs passives, 85 °C, 1.14 V) to 8.58 dB (ff, wcs
passives, -20 °C, 1.14 V), so the lowest crossing misses the 3 dB floor.

Open items
----------

Three items stay open in signoff/pending. None is a locked row.

- The gain at the ss, bcs passives, 85 °C, 1.14 V crossing is 2.01 dB against
  3 dB, after two attempts (irr bench in the crossings record, 16 MHz stage
  extracted). The gain spreads by 6.6 dB over the crossings,
  wider than the 6 dB window.
- The test replica's PMOS return mirror keeps 23 to 45 mV over V_DSsat against
  the 60 mV budget of a replica device, after three attempts (stage bench's
  mirror_margin_min_v at the corners and in the crossings record, 16 MHz stage
  extracted). The pin current stays within 0.8% of a tail at every corner and
  crossing (testpin bench and the crossings record).
- Input IIP3, a stretch figure, is 0.174 V at its worst against 0.25 V and is
  met at fast_hot only (model bench of the run above). No attempt to raise it
  has been made.
