Design review
=============

The plan was reviewed before any circuit work by reviewers who had no part in
it. They worked concrete cases through it by hand and in Python, without
circuit simulation. Every finding below was adopted into the plan except the
one under *Not adopted*. The right-hand column names the bench, row or test in
this project that now covers it. A second review of the plan, by reading, added
R2-1 and R2-2.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 24 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - The output I was written as "H_L from I and minus H_H from Q". Wired
       that way, op_i cancels the desired sequence and passes the image with
       gain A times root two, so four stages reject by minus 43 to minus 46 dB.
     - blocks irr, func, gain
     - The drains are given as a table for the four outputs, and the stage
       cells follow it device by device.
     - ``irr`` bench and the ``irr`` row; ``test_irr_swapped_sequence_reads_negative``
       and ``test_func_swapped_sequence_reads_negative`` in tests/test_measure.py;
       the planted fault ``stage_hp_follower_gates_swapped``
   * - DR-2
     - C_H returned to the diode-loaded output loads every output with
       2G·s/(s + ωp). The desired gain at 16 MHz falls to about minus 20 dB for
       the chain, against a 3 dB minimum.
     - blocks gain, ripple
     - The high-pass current is taken at the follower's drain and C_H returns
       to a rail, so every output sees only drains and its diode.
     - ``gain`` row; ``stage`` bench prints each stage's A at 1 and 30 MHz
   * - DR-3
     - The sum's pairs shared diode loads that carry both pairs' current, so
       each path gave A/2 and the sum lost 4.8 dB.
     - blocks gain
     - The sum has rppd loads, and its gain gm·R is a ratio of rppd values
       through the constant-gm bias.
     - ``gain`` row
   * - DR-4
     - With drain outputs each load carries three units. A diode carrying all
       three gives A of about 0.56, and one sized for 0.81 leaves the output
       near 0.15 V when slow and cold.
     - blocks gain
     - A PMOS bleeder beside each diode carries one unit.
     - ``gain`` row; headroom printed by the ``stage`` bench
   * - DR-5
     - Twelve units of 40 µA a stage give 2.37 mA in all, 5% under the limit.
     - costs margin
     - The unit current is 30 µA.
     - ``idd`` row
   * - DR-6
     - Common-mode ripple crosses every coupling network, whose gain moves with
       R by 0.31 per unit at 1 MHz. Narrow rhigh (5%·µm mismatch) gives about
       33 dB of ripple rejection against 40 dB.
     - blocks ripple_1mhz
     - Every coupling rhigh is at least 650 µm², and the mismatch run includes
       resistor and capacitor mismatch.
     - ``ripple_1mhz`` row over 30 samples
   * - DR-7
     - C_H returned to a rail that its follower's gate does not follow carries
       the whole ripple, about 60 µA at 20 MHz in the first stage.
     - blocks ripple_20mhz
     - C_H returns to vss in the first stage and to vdd in the later ones
       (the ``chvss`` parameter of pps_stage).
     - ``ripple_20mhz`` row over 30 samples; ``func`` row
   * - DR-8
     - A settling check against the value at the end of the same short run
       passes by construction, and a measure that does not fire keeps its old
       value.
     - blocks startup_settle
     - The start-up run lasts 51 µs past the ramp, the settled value is the
       mean of its last 5 µs, and a missing probe, a short run or a missing
       file fails the measurement.
     - ``startup`` rows; ``test_startup_*`` in tests/test_measure.py
   * - DR-9
     - A test-pin replica whose drain sits at the pin voltage is 80 to 100 mV
       from a real tail's drain, which costs 1.6 to 3% of the 3% limit.
     - blocks testpin when slow and cold
     - A copy of the follower device with its gate on vcm cascodes the
       replica tail.
     - ``testpin`` row
   * - DR-10
     - pps_load had no coupling, so its tail was left at 0.12 V when slow and
       cold.
     - minor
     - pps_load is AC-coupled to vcm like a stage.
     - ``func`` and ``gain`` rows, each with pps_load as the load
   * - R2-1
     - The serial key had no defined frame. A controller that searches the
       last 16 bits and one that counts 18-bit frames from reset disagree on
       the same tester sequence, and a tester that stops after exactly 18
       clocks can leave the required all-low cycle unfinished.
     - blocks production test
     - The frame is defined in the test controller's description
       (doc/test_controller.rst): key, bit order, code map, sampling edge,
       frame start, resynchronisation and what continuing clocks do. Not built
       yet.
     - pending item ``pps_testctl``
   * - R2-2
     - Only the current replica was ever selected by a bench, so swapped
       en_cm and en_vg, or a diode-gate switch on the dummy's node, passed
       every row.
     - blocks production test
     - The ``testpin`` bench selects all three inputs in turn, reading the two
       voltages into 1 MΩ against their own nodes. The model's enables and
       test output come with the model.
     - ``testpin``, ``testpin_cm`` and ``testpin_vg`` rows; pending item
       ``pawphase_model``

Not adopted
-----------

One reviewer held that the follower's drain current keeps a DC floor of
(gmb + gd0)/G, about 17%, which would fill every null near minus 18 dB. KCL at
the follower's source, with C_H returned to a rail, gives a floor of gd0/G
only. The body effect moves the pole, and tuning C_H absorbs that. The
``stage`` bench prints the ratio of low-pass to high-pass gain at 1 and
100 MHz and the floor that follows from them. The point is reopened if the
floor exceeds 3%.

The floor does exceed it: 3.6 to 4.0% at tt and 8.8% at fast_hot, where the
tails leave saturation (stage bench). The point was reopened and checked
against the chain. A first-order model with the tuned poles loses 0.1 dB of
its 43 dB minimum at a 3.3% floor, and the chain measures 41.3 dB at tt and at
fast_hot (``irr`` bench). The plan is kept, and the headroom at fast_hot is
listed as open under the ``stage_flat`` row.

The budget reviewer's estimate of 20 to 40 CPU-minutes of ngspice for a full
run needs no change to the plan. The runs go in parallel on 8 cores.
