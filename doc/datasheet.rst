pawphase datasheet
==================

pawphase is a four-stage active polyphase filter for a low-IF GNSS receiver on
IHP SG13G2. It takes the quadrature IF from the mixer (I and Q, each
differential), passes the desired sequence, rejects the image sequence from 6 to
26 MHz by at least 36 dB, and sums I and Q into one differential output for the
receiver's first transconductor. Its narrow mode halves every pole for a receiver
that tracks one constellation at an IF near 4 MHz, and rejects the image from 3 to
13 MHz at 0.745 mA instead of 1.98 mA. It shares a 1.2 V rail with logic, so its
circuits are built to keep supply ripple common-mode. A serial test-mode
controller puts a bias-current replica, the output common mode or a diode-load
gate voltage on one test pin, so that a tester can read the bias without an RF
source.

Every figure below names its run and says whether it comes from the model, the
schematic or an extracted layout. Unless a row says otherwise, figures come from
one whole run of ``.ci/run`` on a clean clone of commit 4d1cb3a (``signoff run`` on signoff/pawphase.toml with its faults and on the four stages' configurations, then ``make noise``), recorded in doc/ci_record.md. The commits after it change only the documents, the plots (drawn from that run's folders), the
pending list, the ripple budget's script, the ``make ripple100`` recipe and the
record of the lever trials, none of which CI runs, and add the locked limits of
the drawn bias, sum and test mux and of the core extracted whole, which signoff's
lock check compares but no configuration runs yet. In that run the whole circuit is simulated in ngspice with all four stages
extracted from their drawn layouts (capacitance only) and the bias, the sum, the
test mux and the load from their schematics, with junction areas and estimated
wire loads. The tables call this netlist *extracted*.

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
vcm. The poles sit at 5, 8.5, 16 and 30 MHz at typical in wide mode and at about
half in narrow mode, where the bias doubles its gm-setting resistor so that every
gm1 halves. All four stages are drawn with common-centroid signal devices and
capacitor arrays.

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
   * - narrow
     - in
     - mode, static: 0 (the default) is wide, 1 is narrow; a register bit of
       the SoC in the same 1.2 V domain
   * - iref_load
     - out
     - one unit current for the receiver's input pair, which follows the mode
       (30.5 µA wide and 11.4 µA narrow at tt, pps_bias_tb with ``signoff sim`` at e1ab2c9)
   * - vcm
     - out
     - common-mode level for the receiver's coupling networks
   * - test
     - analog
     - test pin, high impedance in normal operation
   * - test_clk, test_sdi, test_rst_n
     - in
     - test-mode controller (pps_testctl): serial clock up to 10 MHz, serial
       data, asynchronous reset, active low. test_rst_n must be held low from
       power-up until vdd has settled (for example by the SoC's power-on
       reset), because the enables have no defined state before a reset and
       an enable left high ties the test mux to the signal path.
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

.. list-table::
   :header-rows: 1

   * - Mode
     - narrow
     - Poles at tt
     - Band, image rejection ≥ 36 dB
     - Supply current at tt
   * - wide
     - 0
     - 4.92, 8.36, 15.76, 29.54 MHz
     - 6 to 26 MHz
     - 1.98 mA
   * - narrow
     - 1
     - 2.55, 4.33, 8.17, 15.31 MHz
     - 3 to 13 MHz
     - 0.745 mA

The poles are the stage bench's at tt and 1.2 V, and the supply current the idd
bench's, in the CI run.

Electrical characteristics
--------------------------

Typical is the tt corner, and minimum and maximum are taken over tt, slow_cold
and fast_hot. Mismatch rows give the worst, the median and the best of 30
samples at tt. The right-hand column gives the netlist. *Extracted* means the four
stages extracted and every other block from its schematic. *Model* means the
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
     - 42.6
     - 42.6
     - 43.5
     - dB
     - extracted
   * - Image rejection, whole circuit from power-up (func)
     - transient, tones at 6, 11, 17, 26 MHz
     - 42.7
     - 44.7
     - 44.7
     - dB
     - extracted
   * - Image rejection at 16 MHz over mismatch (irr)
     - 30 samples, tt
     - 41.7
     - 50.5 (median)
     - 59.3
     - dB
     - extracted
   * - Desired-signal gain at 16 MHz (irr)
     - differential out over differential I in
     - 4.91
     - 6.50
     - 6.81
     - dB
     - extracted
   * - Supply ripple rejection at 1 MHz (ripple)
     - AC ratio, 30 samples, tt
     - 44.7
     - 52.4 (median)
     - 65.7
     - dB
     - extracted
   * - Supply ripple rejection at 20 MHz (ripple)
     - AC ratio, 30 samples, tt
     - 35.6
     - 43.5 (median)
     - 55.7
     - dB
     - extracted
   * - 50 mV transient against the AC ratio, 1 MHz (ripple_tran)
     - samples 1 and 2, tt
     - 0.38
     - 
     - 0.52
     - dB
     - extracted
   * - 50 mV transient against the AC ratio, 20 MHz (ripple_tran)
     - samples 1 and 2, tt
     - 0.14
     - 
     - 0.15
     - dB
     - extracted
   * - Start-up, every tail within 1% (startup)
     - after a 2 µs ramp
     - 0.94
     - 2.93
     - 5.39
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
     - 1.98
     - 
     - mA
     - extracted
   * - Test-pin current error (testpin)
     - pin at 0.3 V, against a tail
     - 0.013
     - 0.049
     - 0.079
     - %
     - extracted
   * - Output common mode on the pin (testpin)
     - into 1 MΩ
     - 0.082
     - 0.091
     - 0.104
     - %
     - extracted
   * - Diode gate on the pin (testpin)
     - into 1 MΩ
     - 0.029
     - 0.064
     - 0.37
     - %
     - extracted
   * - A stage's gain flatness, 1 to 30 MHz (stage)
     - worst of four stages
     - 0.31
     - 0.31
     - 0.44
     - dB
     - extracted
   * - Tail V_DS over V_DSsat (stage)
     - at 1.14, 1.2 and 1.26 V
     - 64.5
     - 
     - 98.9
     - mV
     - extracted
   * - Pair, follower and replica V_DS over V_DSsat (stage)
     - at 1.14, 1.2 and 1.26 V
     - 128
     - 
     - 317
     - mV
     - extracted
   * - Input IIP3 per tone (model)
     - tones at 15.9 and 16.1 MHz
     - 0.228
     - 0.290
     - 0.414
     - V peak diff.
     - model
   * - Input 1 dB compression point (model)
     - one tone at 16 MHz
     - 0.095
     - 0.118
     - 0.167
     - V peak diff.
     - model
   * - Input 1 dB compression point (compression, make compression)
     - one tone at 16 MHz, slow_cold only
     - 0.228
     - 
     - 
     - V peak diff.
     - extracted
   * - Input-referred noise density at 16 MHz (noise)
     - .noise estimate, without the source's
     - 33.4
     - 34.4
     - 38.5
     - nV/√Hz
     - extracted
   * - Input-referred noise, 6 to 26 MHz (noise)
     - .noise estimate, without the source's
     - 152
     - 157
     - 178
     - µV rms
     - extracted
   * - Model against transistors, image rejection at 26 MHz (model)
     - same corner
     - 0.20
     - 0.28
     - 0.28
     - dB
     - model and extracted

The tail and device margins take every corner at each of the three supplies,
and the typical entry is tt at 1.2 V. The gain of 4.91 dB is at fast_hot and
6.81 dB at slow_cold. The mismatch figures are a new draw of the 30 samples since
the mode's 14 devices were added (the design notes give the before and after). The start-up row watches every stage's tails through
bench-level copies of a tail unit driven from the stage's gate line and each tail's
drain net, the sum's and the load's tails by name, and the bias legs, because
extracted devices are renumbered.

Input IIP3 is a stretch figure of 0.25 V. It is met at tt (0.290 V) and
fast_hot (0.414 V), and misses at slow_cold (0.228 V, 0.002 V lower than before
the sum's pairs grew against supply ripple). Noise and linearity have sections
of their own below.

Narrow mode
-----------

With narrow set, the same table reads as follows. Every row is the project's own,
with the wide mode's limits where the mode has one (36 dB of image rejection, 3
to 9 dB of gain, 30 dB over mismatch, 40 and 30 dB of ripple rejection, 10 µs,
3%, 40 and 60 mV, 2 dB), 1.0 mA of supply current, and a smallest tail of
3.75 µA, the wide row's 10 µA times the ratio of the unit currents at tt
(11.42/30.46 µA).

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
   * - Image rejection, 3 to 13 MHz (irr_narrow)
     - AC, 1 kΩ sources
     - 42.7
     - 42.7
     - 44.4
     - dB
     - extracted
   * - Image rejection, whole circuit from power-up (func_narrow)
     - transient, tones at 3, 5.5, 8.5, 13 MHz
     - 43.8
     - 43.8
     - 44.4
     - dB
     - extracted
   * - Image rejection at 8 MHz over mismatch (irr_narrow)
     - 30 samples, tt
     - 39.2
     - 48.6 (median)
     - 75.2
     - dB
     - extracted
   * - Desired-signal gain at 8 MHz (irr_narrow)
     - differential out over differential I in
     - 4.69
     - 6.30
     - 6.69
     - dB
     - extracted
   * - Supply ripple rejection at 1 MHz (ripple, narrow=1)
     - AC ratio, 30 samples, tt
     - 43.1
     - 49.0 (median)
     - 63.0
     - dB
     - extracted
   * - Supply ripple rejection at 20 MHz (ripple, narrow=1)
     - AC ratio, 30 samples, tt; limit 30 dB, unmet
     - 28.0
     - 35.3 (median)
     - 51.6
     - dB
     - extracted
   * - 50 mV transient against the AC ratio, 1 MHz (ripple_tran, narrow=1)
     - samples 1 and 2, tt
     - 0.039
     - 
     - 0.27
     - dB
     - extracted
   * - 50 mV transient against the AC ratio, 20 MHz (ripple_tran, narrow=1)
     - samples 1 and 2, tt
     - 0.12
     - 
     - 0.25
     - dB
     - extracted
   * - Start-up with narrow set, every tail within 1% (mode)
     - after a 2 µs ramp
     - 0.74
     - 3.13
     - 6.29
     - µs
     - extracted
   * - Smallest tail current after that start-up (mode)
     - 
     - 7.79
     - 11.3
     - 16.1
     - µA
     - extracted
   * - Mode change, both ways, until every tail is within 1% and the rejection at 8 and 12 MHz holds 36 dB (mode)
     - pin through 1 kΩ, 1 ns edges
     - 2.61
     - 4.03
     - 5.55
     - µs
     - extracted
   * - Smallest tail current from the first toggle on (mode)
     - 
     - 7.74
     - 10.9
     - 15.4
     - µA
     - extracted
   * - Supply current (idd, narrow=1)
     - normal operation, tt only
     - 
     - 0.747
     - 
     - mA
     - extracted
   * - Test-pin current error (testpin_narrow)
     - pin at 0.3 V, en_ib alone
     - 0.0086
     - 0.033
     - 0.033
     - %
     - extracted
   * - Tail V_DS over V_DSsat (stage, narrow=1)
     - at 1.14, 1.2 and 1.26 V
     - 67.8
     - 
     - 83.9
     - mV
     - extracted
   * - Pair, follower and replica V_DS over V_DSsat (stage, narrow=1)
     - at 1.14, 1.2 and 1.26 V
     - 304
     - 
     - 447
     - mV
     - extracted
   * - Input IIP3 per tone (model_narrow)
     - tones at 7.9 and 8.1 MHz
     - 0.164
     - 0.211
     - 0.299
     - V peak diff.
     - model
   * - Input 1 dB compression point (model_narrow)
     - one tone at 8 MHz
     - 0.069
     - 0.087
     - 0.121
     - V peak diff.
     - model
   * - Input 1 dB compression point (compression_narrow, make compression)
     - one tone at 8 MHz, slow_cold only
     - 0.191
     - 
     - 
     - V peak diff.
     - extracted
   * - Input-referred noise density at 8 MHz (noise_narrow)
     - .noise estimate, without the source's
     - 47.7
     - 49.5
     - 56.0
     - nV/√Hz
     - extracted
   * - Input-referred noise, 3 to 13 MHz (noise_narrow)
     - .noise estimate, without the source's
     - 153
     - 161
     - 185
     - µV rms
     - extracted
   * - Model against transistors, image rejection at 13 MHz (model_narrow)
     - same corner
     - 0.85
     - 0.85
     - 1.08
     - dB
     - model and extracted

The ripple rejection at 20 MHz misses its 30 dB at 3 of the 30 samples (28.0 dB
at sample 15) and stands in signoff/pending. Its mismatch power sits in the
common-source pairs of the drawn stages (Supply rejection below).

The mode bench ramps the supply with narrow set, holds narrow mode for 20 µs,
switches to wide for 20 µs and back to narrow for 20 µs, and reads 51 tail
probes and, in the same copy, desired tones at 7, 9, 11 and 13 MHz beside image
tones at 8 and 12 MHz. The narrow start-up segment is shorter than the wide
start-up's 50 µs, so the bench also holds every tail at the end of the run, 60 µs
after the ramp, to its start-up value (0.058% at most). The startup bench run
alone for 53 µs with narrow set gives 6.39 µs at slow_cold and 0.76 µs at
fast_hot (``signoff sim`` at e1ab2c9).

.. image:: plots/mode_switch.png

.. include:: plots/supply_current.rst

In-band gain
------------

The desired gain droops across the band at every corner and in each mode. The
table gives its highest and lowest value from 6 to 26 MHz in the irr runs and
from 3 to 13 MHz in the irr_narrow runs of the CI run. In narrow mode at
fast_hot the gain is lowest at the band's lower edge (3.28 dB at 3 MHz) and
highest at 6.75 MHz.

.. include:: plots/inband_gain.rst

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

.. image:: plots/irr_narrow_corners.png

In narrow mode the irr_narrow bench sweeps 3 to 13 MHz, and the gain row is
read at 8 MHz.

Supply rejection
----------------

.. image:: plots/ripple.png

Ripple rejection is the desired-signal gain over the supply-to-differential
gain at the ripple frequency. The ripple rows take it from AC runs of each of
the 30 samples (the lines, with the rows' figures as dots at 1 and 20 MHz).
The ripple_tran bench puts 50 mV on vdd at 1 and then 20 MHz in a transient of
samples 1 and 2, correlated over whole periods (the crosses), and holds its
figures within 1 dB of the AC ratio of the same sample. The gap is largest where
the rejection is high (0.50 dB at 50 dB in this run).

.. image:: plots/ripple_narrow.png

In narrow mode the same benches run with narrow set. The transient there settles
for 7 µs before its window, and 5 µs in wide mode, because vcm's copies run at a
third of the current in narrow mode and the sum's coupling corner now lies at
218 kHz.

Before and after the ripple work the worst of the 30 samples at tt and their
median read as follows (AC ratio, four stages extracted). The goal of the Ripple
budget is 46 dB at 1 MHz and 40 dB at 20 MHz in each mode, and it is not met.

=============================  ===================  ===================
Row                            CI run at 360bb4c    CI run at 4d1cb3a
=============================  ===================  ===================
ripple_1mhz                    41.9 (median 51.1)   44.7 (median 52.4)
ripple_20mhz                   35.1 (median 43.0)   35.6 (median 43.5)
ripple_1mhz_narrow             41.0 (median 47.7)   43.1 (median 49.0)
ripple_20mhz_narrow            27.3 (median 35.1)   28.0 (median 35.3)
=============================  ===================  ===================

Over 100 mismatch samples at tt (``make ripple100`` at 4d1cb3a, AC ratio, four
stages extracted):

=====================  ==============  ===========  ==================  ===================
Row                    Worst (sample)  Median       Under the goal      Under the row limit
=====================  ==============  ===========  ==================  ===================
ripple_1mhz            44.7 (29)       53.6         2 of 100 (< 46 dB)  0 (< 40 dB)
ripple_20mhz           34.7 (35)       43.8         19 (< 40 dB)        0 (< 30 dB)
ripple_1mhz_narrow     42.7 (52)       50.3         11 (< 46 dB)        0 (< 40 dB)
ripple_20mhz_narrow    26.7 (98)       35.7         78 (< 40 dB)        12 (< 30 dB)
=====================  ==============  ===========  ==================  ===================

Before the change the wide mode read 42.6 dB at worst at 1 MHz (10 of 100 under
46 dB, median 51.0) and 33.1 dB at 20 MHz (27 of 100 under 40 dB, median 43.8),
as the review of the four drawn stages measured it, on the samples drawn before
the narrow mode's devices were added.

Ripple budget
~~~~~~~~~~~~~

``make ripple-budget`` gives each element's share of the mismatch ripple. It steps
one element at a time on a bench-level copy of the schematic netlist (a gate
offset for each MOS group, 0.1% of R or C for each resistor chain and capacitor
array), reads the added supply-to-differential gain by AC at tt, multiplies it by
the kit's sigma for that element and adds the classes in quadrature. Each entry
is the rejection that the class alone leaves at one sigma, in dB; "all" is every
element together, whose median worst of 30 draws lies about 6.3 dB lower. Before
is the circuit of 360bb4c, after that of 4d1cb3a, both on the schematic and both
with the budget script of a3873f8's successor, which made this table.

=================================  =================  ==================  ================  =================  ===================  ====================  ==================  ===================
class                              wide before 1 MHz  wide before 20 MHz  wide after 1 MHz  wide after 20 MHz  narrow before 1 MHz  narrow before 20 MHz  narrow after 1 MHz  narrow after 20 MHz
=================================  =================  ==================  ================  =================  ===================  ====================  ==================  ===================
coupling R, stages 2 to 4 and sum  57.0               77.0                59.5              70.8               59.7                 70.5                  62.1                62.8               
coupling C, stages 2 to 4 and sum  75.6               98.7                77.0              94.6               78.3                 95.0                  79.4                89.6               
stage 1 coupling R and C           76.8               107.0               77.3              107.7              74.4                 104.9                 74.9                105.9              
signal devices, stages             57.0               43.4                57.3              43.8               51.1                 35.0                  51.4                35.5               
signal devices, sum                55.7               57.6                64.8              66.3               51.9                 49.8                  60.7                57.8               
diode loads                        83.3               76.7                83.4              76.9               82.5                 71.6                  82.5                71.9               
bleeders and their reference       65.5               56.7                65.6              57.0               63.6                 48.9                  63.9                49.4               
C_H                                96.8               83.2                96.8              83.2               92.8                 78.6                  92.8                78.6               
sum loads and switches             71.7               74.9                71.3              74.0               76.8                 72.5                  76.7                72.0               
tails                              69.1               55.4                69.5              55.7               60.5                 47.4                  60.7                46.8               
vcm                                --                 --                  --                --                 --                   --                    --                  --                 
bias tree, test mux, load          89.9               88.7                89.8              88.6               88.0                 81.2                  87.8                81.1               
all, in quadrature                 51.4               42.8                54.2              43.3               47.8                 34.5                  50.0                35.0               
=================================  =================  ==================  ================  =================  ===================  ====================  ==================  ===================

An entry of -- lies above 150 dB. The expected worst of 30 samples from all the
terms reads 45.2 and 36.7 dB before and 47.8 and 37.2 dB after in wide mode, and
42.0 and 27.9 dB before and 44.0 and 28.5 dB after in narrow mode.

The signal devices lead in both modes. At 1 MHz the sum's pairs led before the
change: their output conductance against the rppd loads passes part of the
supply to the outputs, and a threshold offset moves that share between outp and
outn. They went from 6u/0.5u to 18u/1.5u, and the sum's coupling rhigh from 2.5u
x 290u to 3.5u x 609u. At 20 MHz the common-source pairs of stages 4 and 2 hold
most of the power in both modes: the body effect leaves part of their gates'
common-mode ripple across gate and source, and a gm mismatch between the two
devices of a pair turns it into a differential current. Those devices sit in
the drawn stages' common-centroid arrays, and larger ones need the arrays
redrawn. The coupling networks of the drawn stages, vcm's stiffness and a vcm
that follows the ripple were each tried on the schematic and gained at most
1.4 dB on the worst sample (doc/design_notes.rst). The budget agrees with the
30-sample runs at the median within 1.5 dB; the worst samples at 1 MHz fall 2
to 4 dB under its expected worst because they hold products of two mismatches.

Noise
-----

The noise benches (noise and noise_narrow, run by ``make noise`` at the three
corners in every CI run) are estimates from ngspice's .noise of the whole
circuit with the four stages extracted. The density is referred to the I input
as the gain is: the output noise over the desired gain, (outp − outn) over
v(ip_i) − v(in_i) with Q driven in quadrature. The bench's 1 kΩ source
resistors are the source and not the filter, so their share is taken out of the
figures and given apart. The noise_check bench first shows that the kit's
models make noise: every rhigh and rppd of the design's sizes reads 1.000 to
1.0001 of 4kT·Re(Z), the wide-mode NMOS switches 1.02 to 1.04, and the sum's
PMOS load switches 1.87, because the kit's PMOS thermal-noise factor is 1.85.
The figures below are from the CI run at 4d1cb3a, in nV/√Hz and µV rms.

=============  =======  =======  =======  =========  ==============
Wide mode      6 MHz    16 MHz   26 MHz   6–26 MHz   source, band
=============  =======  =======  =======  =========  ==============
tt             35.2     34.4     39.0     156.9      18.1
slow_cold      31.2     33.4     38.8     151.5      16.7
fast_hot       44.5     38.5     42.3     178.1      19.8
=============  =======  =======  =======  =========  ==============

=============  =======  =======  =======  =========  ==============
Narrow mode    3 MHz    8 MHz    13 MHz   3–13 MHz   source, band
=============  =======  =======  =======  =========  ==============
tt             53.0     49.5     55.8     160.7      12.8
slow_cold      45.9     47.7     55.2     153.4      11.8
fast_hot       69.3     56.0     60.7     184.6      14.0
=============  =======  =======  =======  =========  ==============

Each block's share of the band's output noise power at tt is 16.0% for stage 1,
17.3% for stage 2, 19.2% for stage 3, 35.7% for stage 4, 10.4% for the sum,
1.3% for the source resistors and under 0.1% for the load, the bias and the test
mux (narrow mode 14.3, 16.3, 19.3, 37.9, 11.4, 0.6 and 0.15%). Every stage has
A below 1, so a later stage counts as much as the first, and stage 4's image
half reaches the output unrejected. The coupling rhigh of stages 2 to 4 and the
sum give 0.9% (wide) and 1.8% (narrow) at tt. The ripple work's change to the
sum took the wide band's noise at tt from 157.8 to 156.9 µV (noise bench at
4e01c15 against the CI run at 4d1cb3a), the sum's share from 11.5 to 10.4% and
that of the later coupling rhigh from 1.03 to 0.88%.

Linearity and dynamic range
---------------------------

The model benches give the input 1 dB compression point of one desired tone
(16 MHz wide, 8 MHz narrow), peak differential at the I input, from a sweep of
the tone's level in the real-number model, and IIP3 per tone from two tones
(15.9 and 16.1 MHz wide, 7.9 and 8.1 MHz narrow). ``make compression`` runs the
same one-tone sweep on the extracted chain at slow_cold and checks the model
within 1 dB. It fails: the transistors compress 7.6 dB (wide) and 8.8 dB (narrow) later than the
model (table below), because the model's one cubic per stage is fitted to the
two-tone products, which it matches (the chain's own IIP3 at slow_cold is
0.241 V against the model's 0.230 V), while the chain's one-tone gain holds
flat longer and then falls faster. The check stays open in signoff/pending.

=========  =========  ============  ============  ========================
Mode       Corner     IIP3 (model)  P1dB (model)  P1dB (extracted chain)
=========  =========  ============  ============  ========================
wide       tt         0.290         0.118
wide       slow_cold  0.228         0.095         0.228
wide       fast_hot   0.414         0.167
narrow     tt         0.211         0.087
narrow     slow_cold  0.164         0.069         0.191
narrow     fast_hot   0.299         0.121
=========  =========  ============  ============  ========================

All in V peak differential, model figures from the CI run at 4d1cb3a and the
chain's from ``make compression`` at 4d1cb3a. The
dynamic range from the band's integrated input noise to the compression point
at slow_cold, the corner with the lowest compression, is 60.5 dB in wide mode and
58.9 dB in narrow mode from the extracted chain's compression point (the model's
gives 52.9 dB and 50.1 dB). At tt the model's figures give 54.5 dB (wide) and 51.6 dB (narrow).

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
transient (ngspice's d_cosim) and raises en_cm, en_vg and en_ib in turn from
frames that the bench shifts at 10 MHz, each at the stop bit's rising edge.

Real-number model
-----------------

pawphase_model (rtl/pawphase_model.sv) is a SystemVerilog real-number model of
the chain, clocked at 2 GHz. Each stage is written as its two transconductors.
The follower's high-pass current is H_H = A(s + ωz)/(s + ωp), with the floor
ωz = gd0/C_H, and the low-pass output is the common-source pair's A·x less
H_H, so H_L = A − H_H and the null sits at ωp − ωz. The drawn stages' Q inputs
read a pole 1 to 4% below their I inputs, so each input carries its own A,
pole, floor, coupling corner, load doublet and output pole, all fitted from the
sweep that drives it, and a cubic term on the pair's current. The sum has a gain
and a cubic term. The three enables drive a test output that reads as the tester
would.

The model bench fits every parameter at the corner it runs at from AC and
two-tone runs of each extracted stage and of the sum, runs the model in Icarus,
and runs the transistor chain's AC at 26 MHz.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Poles of the I inputs, 5 / 8.5 / 16 / 30 MHz stages (MHz)
     - 5.12 / 8.69 / 16.36 / 30.64
     - 4.13 / 7.01 / 13.19 / 24.72
     - 6.44 / 10.94 / 20.58 / 38.53
   * - Stage gain A of the I inputs
     - 0.777 to 0.780
     - 0.790 to 0.794
     - 0.743 to 0.746
   * - Image rejection at 26 MHz, model
     - 44.94 dB
     - 42.95 dB
     - 43.75 dB
   * - Image rejection at 26 MHz, transistors (extracted)
     - 44.66 dB
     - 43.16 dB
     - 43.47 dB
   * - Input IIP3 per tone, model
     - 0.289 V
     - 0.230 V
     - 0.410 V

The model takes the mode as an input, narrow, and carries a parameter set for
each mode. The model_narrow bench fits the narrow set from the same stage and sum
benches run in narrow mode, with each stage's tones at its own narrow pole, and
compares the model with the transistor chain at 13 MHz.

.. list-table::
   :header-rows: 1

   * - Figure, narrow mode
     - tt
     - slow_cold
     - fast_hot
   * - Image rejection at 13 MHz, model
     - 42.87 dB
     - 47.95 dB
     - 43.35 dB
   * - Image rejection at 13 MHz, transistors (extracted)
     - 43.72 dB
     - 46.98 dB
     - 44.43 dB

The planted fault core_stage4_capacitors_of_stage2 puts the 8.5 MHz stage cell
in the core's 30 MHz place, which the stage fits do not see. The model then
parts from the transistors at 26 MHz by 7.2 to 21.8 dB in the faults check of
the CI run named above, and the model_irr26 row fails. The narrow model figure
has a bench of its own, so that this fault reruns only the wide one.

Area
----

.. image:: pps_stages.png

The four stages are drawn, with no DRC errors in the PDK's KLayout deck and an
LVS match each (``signoff run signoff/pps_stage_NAME.toml`` in the working tree
in the CI run named above). The bias, the sum, the test mux and the load are not drawn yet, so
the IP's total area is not measured.

.. list-table::
   :header-rows: 1

   * - Stage
     - Area (µm²)
     - Budget (µm²)
     - Extracted wiring (fF)
   * - 5 MHz
     - 124,020
     - 109,000
     - 1,758
   * - 8.5 MHz
     - 85,268
     - 78,000
     - 1,907
   * - 16 MHz
     - 57,683
     - 56,000
     - 1,501
   * - 30 MHz
     - 46,040
     - 46,000
     - 1,320

Grid of crossings
-----------------

Beyond the three corners, the chain's AC bench in each mode, the stage bench and
the sum's block bench run at 81 points (tt with typical passives, and ss, ff, sf
and fs devices with bcs and with wcs passives, each at −20, 27 and 85 °C and at
1.14, 1.2 and 1.26 V), and the bias and test-mux block benches at the points that
bound their headroom. The record is in the crossings document (``make
crossings`` at a3873f8, run outside CI with the four stages extracted). The gain
at 16 MHz in wide mode spans 3.36 dB (ss, bcs passives, 85 °C, 1.14 V) to
8.59 dB (ff, bcs passives, −20 °C, 1.26 V), and the gain at 8 MHz in narrow mode
3.43 dB (sf, bcs passives, 85 °C, 1.14 V) to 8.88 dB (ff, wcs passives, −20 °C,
1.26 V), inside 3 to 9 dB at every point. Image rejection is at least 42.56 dB
from 6 to 26 MHz and 42.69 dB from 3 to 13 MHz, stage_flat at most 0.476 dB, and
the headroom budget is met at every point. The sum's larger pairs widened its
gain's spread over the grid from 1.40 to 1.89 dB and moved the chain's lowest
gain from 3.61 to 3.36 dB (wide) and from 3.47 to 3.43 dB (narrow). These are the
only figures here, with the ripple budget, the 100-sample run and the transistor
compression check, that do not come from the CI run, because they run outside
CI. The circuits and the benches that the grid runs are the same at 4d1cb3a.

Open items
----------

The items open in signoff/pending are the narrow 20 MHz ripple row (28.0 dB
against 30 dB) with the Ripple budget's goal of 46 and 40 dB in each mode, the
chain's gain budget over the grid (3.75 to 8.25 dB) in each mode, the spreads of
each stage's A (±0.3 dB) and of the sum (±0.4 dB) over the grid, the area of the
5 and 8.5 MHz stages, the test replica's return mirror (23 to 45 mV over
V_DSsat against 60 mV, with the pin current within 0.8% of a tail), the stretch
figure of input IIP3 at slow_cold, the model's compression point against the
transistors', and the undrawn bias, sum, test mux and load with the four locked
rows that judge them drawn (the bias's start-up, the sum's 1 MHz ripple, the test
mux's pin match and the image rejection of the core extracted whole), which are
not built yet and so not run. The narrow 20 MHz ripple row is the only row run
that misses, and it is not a locked row.
