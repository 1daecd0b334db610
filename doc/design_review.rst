Design review
=============

The plan was reviewed before any circuit work by reviewers who had no part in
it. They worked concrete cases through it by hand and in Python, without
circuit simulation. Every finding below was adopted into the plan except the
one under *Not adopted*. The right-hand column names the bench, row or test in
this project that now covers it. A second review of the plan, by reading, added
R2-1 and R2-2. The first circuit was then read device by device and rerun at
the corners and at crossings of the specification's ranges, and the revised plan
was reviewed again by reading and arithmetic. That gave R3-1 to R3-9, in the
second table.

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
       frame start, resynchronisation and what continuing clocks do.
       pps_testctl counts 19-bit frames from a start bit of 1 and evaluates at
       the stop bit, so no clock is needed after the frame.
     - ``logic_bench`` (tester that stops at the 19th clock, idle clocks,
       resynchronisation from every bit position)
   * - R2-2
     - Only the current replica was ever selected by a bench, so swapped
       en_cm and en_vg, or a diode-gate switch on the dummy's node, passed
       every row.
     - blocks production test
     - The ``testpin`` bench selects all three inputs in turn, reading the two
       voltages into 1 MΩ against their own nodes, with the enables from
       pps_testctl through d_cosim. The model has the three enables and a test
       output that reads differently for each selection.
     - ``testpin``, ``testpin_cm`` and ``testpin_vg`` rows, and
       ``logic_bench``, which checks the model's test output after every
       frame

Review of the first circuit
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 24 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R3-1
     - At fast_hot every tail sat 19 mV below V_DSsat while the pairs kept
       0.27 V, so the high-pass floor reached 8.8%, a 16 MHz stage alone
       rejected the image by only 26.8 dB at its best, and stage_flat
       missed. vcm had been set low only so that the test replica's cascode
       fitted under the 0.3 V pin.
     - costs margin, blocks the notch row
     - The replica now returns its current to the pin through a PMOS mirror,
       so the pin's voltage sets nothing inside, and the vcm drop is sized
       for the tails (R3-5).
     - ``headroom_tail`` and ``headroom_device`` rows at every corner and at
       1.14, 1.2 and 1.26 V; ``stage_flat``; ``notch`` in
       signoff/pps_stage_16m.toml
   * - R3-2
     - The diode-gate tap and its dummy loaded s1_pi and s1_ni, and stage 1's
       Q outputs carried no switch, so I was loaded more than Q.
     - minor
     - pps_testmux has held-off dummy gates on s1_pq and s1_nq too, equal to
       the tap.
     - ``irr`` and ``irr_mismatch`` rows
   * - R3-3
     - One of the four M2 units of pps_bias was drawn at L = 1 µm while its
       comment called the branch four units against one.
     - minor
     - The four units are equal. With the kit's reverse short-channel effect
       the long unit had carried 0.98 of a unit, so XRS moved only from 20 to
       20.07 µm to hold I_u.
     - ``pps_bias_tb`` (I_u and gm1 at tt)
   * - R3-4
     - The stage bench repeated the chain's C_H sides, so a retune of the chain
       would have left the bench measuring other stages.
     - minor
     - Each stage is a fixed cell with its own C_H units (cells/pps_stage_5m.sp
       to pps_stage_30m.sp), which pawphase_core and every bench instantiate.
     - ``stage`` bench against the ``irr`` row
   * - R3-5
     - The vcm drop did not follow vdd, and the ff, 85 C, 1.14 V crossing has
       only 135 mV of slack in the whole stack.
     - costs margin at a crossing
     - The drop is sized at that crossing, about 0.25 V, 80 mV above the first
       cut's, and is split between rppd and rhigh so that slow_cold keeps its
       flat gain.
     - ``headroom_tail`` and ``headroom_device`` at fast_hot and 1.14 V; the
       crossings record (doc/crossings.rst)
   * - R3-6
     - A stacked, self-biased PMOS cascode mirror for the replica left the
       replica in triode when slow and cold.
     - blocks testpin at slow_cold
     - A low-voltage cascode mirror in the bias tree's units, its cascode gates
       on the bias's pc line. The replica tail and its follower copy join the
       headroom rows.
     - ``testpin`` row at every corner; ``headroom_tail`` and
       ``headroom_device`` take the replica's devices; ``pps_testmux_tb`` in
       the crossings record
   * - R3-7
     - The kit's LVS merges parallel cap_cmim by area and perimeter and holds
       both to 1%, so a C_H drawn as units could not match one square device.
     - blocks LVS and every extracted row
     - pps_stage_16m's netlist has one cap_cmim instance for each drawn unit,
       64 units of 22.16 µm square.
     - ``lvs`` of signoff/pps_stage_16m.toml
   * - R3-8
     - A model with H_L = A·ωp/(s + ωp) keeps each null at the pole, while the
       high-pass floor moves it to ωp − ωz, so such a model reads up to
       4.6 dB high at 26 MHz when slow and cold.
     - blocks model_irr26
     - The model uses H_H = A(s + ωz)/(s + ωp) and H_L = A − H_H, with A, ωp
       and ωz fitted to each stage's AC response at the corner it runs at.
     - ``model_irr26`` row (model bench), and the fit's known-answer tests
   * - R3-9
     - A tester that lost count after the key and a first code bit of 1 would
       raise en_cm with its first resynchronising clock and hold it.
     - blocks logic_bench
     - A stop bit that must be 1 closes each 19-bit frame, and 19 low clocks
       resynchronise (doc/test_controller.rst).
     - ``logic_bench`` row (its case of a lost count after the key and a first
       code bit of 1), and the planted fault ``testctl_stop_bit_unchecked``

Review of the drawn stage, the model and the logic
--------------------------------------------------

The landed circuit was read again device by device and its irr bench was run at
17 crossings, with the operating point of one stage printed at eight of them.
That gave R4-1 to R4-5. The plan was then revised (gain over process, supply
and temperature, all four stages drawn, the programmable modes, the load,
gain and area budgets) and read once more by arithmetic, which gave R4-6 to
R4-12.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 24 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R4-1
     - The chain's gain at 16 MHz ran from 2.01 dB (ss, 85 C, 1.14 V, bcs
       passives) to 8.99 dB (sf, −20 C, 1.26 V, wcs passives), and to 2.88 dB
       with typical devices at 85 C and 1.14 V. Each stage's A moved from
       0.744 to 0.898 and counts four times.
     - blocks gain at crossings
     - The diode's share is held at its tt value by feeding the bleeder
       reference at a tail's drain voltage (follower copy XMBC), and the sum's
       load was recentred with the stages extracted. The chain now spans 3.40
       to 8.55 dB over the whole grid. The budget of ±0.3 dB on A and 3.75 to
       8.25 dB on the chain is not met and stands in signoff/pending
       (doc/design_notes.rst, "A still moves 1.1 dB over the grid").
     - irr bench at all 81 points of the grid (``make crossings``,
       doc/crossings.rst); ``gain`` row; the gain_op bench at ten points
       (scripts/gain_points.py)
   * - R4-2
     - The sum's gain moved 1.15 dB over the crossings, because its pair and
       the core's M1 differ in V_DS and inversion level.
     - costs margin
     - Three tries recorded, none better (doc/design_notes.rst, "The sum's
       gain follows the bias core's gm·R"); the ±0.4 dB budget stands in
       signoff/pending.
     - pps_sum_tb at all 81 points of the grid (doc/crossings.rst)
   * - R4-3
     - The crossings held no sf or fs point, and the gain's upper edge lies at
       sf, −20 C, 1.26 V.
     - costs margin
     - The grid takes all five device corners, both passive corners, three
       temperatures and three supplies.
     - doc/crossings.rst, written by scripts/crossings.py
   * - R4-4
     - Within the band the desired gain droops about 2 dB from 10 to 26 MHz,
       and no figure states it.
     - minor
     - The datasheet states the in-band gain ripple at each corner in each
       mode, from the irr bench's sweep (6 to 26 MHz) and the irr_narrow
       bench's (3 to 13 MHz).
     - the datasheet's in-band gain table, written by
       scripts/datasheet_plots.py from the irr and irr_narrow runs of the CI
       run
   * - R4-5
     - Three of the four stages were schematic, so the main figure rested on
       one drawn stage.
     - costs margin
     - All four stages are drawn by layout/pps_stages.py, each with its own
       analog configuration and notch row, and the whole-circuit rows run on
       all four extractions.
     - ``signoff run`` of signoff/pps_stage_5m.toml, pps_stage_8m5.toml,
       pps_stage_16m.toml and pps_stage_30m.toml; every row of
       signoff/pawphase.toml
   * - R4-6
     - In narrow mode the vcm drop and the drops across XRN and XRB are I_u × R
       and fall to about a third, while the tails' V_DSsat falls about 20%, so
       the tails would sit below V_DSsat and the core's M1 and M2 would lose
       the V_DS that makes gm follow 1/R.
     - blocks the narrow rows
     - Each of the three resistors has a narrow segment in series that an NMOS
       switch shorts in wide mode, as the gm-setting resistor has: 2.2 times the
       vcm drop's R, about 2.4 times XRN's and XRB's. With a 9 µm vcm segment
       the tails kept 24 to 30 mV, so it is 18 µm (doc/design_notes.rst,
       "Narrow tails short of headroom").
     - ``headroom_tail_narrow`` and ``headroom_device_narrow`` at 1.14, 1.2
       and 1.26 V at the three corners; ``startup_narrow_settle``,
       ``startup_narrow_nonzero`` and ``mode_settle`` from the mode bench
   * - R4-7
     - Holding the load split at the netlist's nominal 1.5 to 1.5 would give
       A of about 0.78 and take about 2 dB off the chain.
     - blocks gain
     - The split is held at 1.33 to 1.67, five bleeder fingers against the
       reference's three.
     - gain_op bench (diode share 1.329 to 1.330 at ten points); ``gain`` row
   * - R4-8
     - Once a stage is drawn, benches that read its devices by instance name
       lose them (the testpin bench's compared tail, 33 of the 37 start-up
       probes, the headroom rows' V_DSsat).
     - blocks testpin, startup, headroom rows
     - Each bench reads the stages through their labelled nets and gate
       lines, with bench-level copies of a tail or signal device driven from
       those nets for the currents and V_DSsat, and says so in a comment.
     - ``testpin``, ``startup_settle``, ``startup_nonzero``,
       ``headroom_tail`` and ``headroom_device`` rows with all four stages
       extracted
   * - R4-9
     - The planted circuit faults edited the parameterised stage, which the
       fixed cells removed, and the layout fault's offsets move when one script
       draws four stages.
     - blocks the faults check
     - The follower fault edits the four stage netlists and the layout
       script's shared signal table alike, so LVS matches and irr catches it.
       The core fault gives the core's 30 MHz place the 8.5 MHz cell, which
       only the model's chain sees. The layout fault is rebased.
     - faults check of ``signoff run`` on signoff/pawphase.toml and
       signoff/pps_stage_16m.toml
   * - R4-10
     - The drawn stage has about 24,800 µm² that does not scale with C_H, so
       four stages take at least 0.288 mm² against the plan's 0.256.
     - costs the area budget
     - Area per stage is budgeted at 0.109, 0.078, 0.056 and 0.046 mm². The
       drawn 5 and 8.5 MHz stages exceed theirs, because every capacitor unit
       keeps a 1.84 µm gap, and stand in signoff/pending.
     - area figures of the four analog configurations
   * - R4-11
     - CI failed in a clone whose root path was longer than about 16
       characters, because the model's testbench read its output path into a
       128-character register.
     - blocks CI
     - The model bench runs vvp in its run folder with a relative output
       path, read into a string.
     - CI in a clone whose root path is at least 60 characters long
   * - R4-12
     - ``make sim`` in a fresh clone ran no bench, because it did not build
       the GDS, and still exited 0. The README gave no set-up command.
     - blocks the main job on a fresh machine
     - ``make sim`` and ``make test`` build the layout, the controller and a
       Python environment in build/venv, and ``make sim`` fails when a bench
       fails. The README opens its commands with the two.
     - ``make sim`` in a fresh clone with an empty HOME; ``.ci/run``, which
       calls ``make test``

Review of the four drawn stages and of the plan for what follows
----------------------------------------------------------------

The landed circuit was read again and ``.ci/run`` was run in a clean clone
whose root path is 77 characters long, with the irr bench at 17 crossings, the
ripple bench over 100 mismatch samples and without mismatch, and a new user's
``make sim`` in a fresh clone. That gave R5-1 to R5-11. The rows below are
those that concern CI, the documents, the main command and the narrow mode.
R5-1, R5-4, R5-6 and R5-9 concern the supply-ripple margin and the linearity.
R5-5 and R5-10 belong to the area, which is not built yet, and stand in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 24 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R5-1
     - The drawn stages took the worst of 30 samples at tt from 49.1 to
       44.8 dB at 1 MHz and from 37.1 to 35.4 dB at 20 MHz, unrecorded. Moving
       gain from the stages into the sum raised every mismatch term after it.
     - costs margin of the main concern
     - A ripple budget per class of element in both modes (design note "Ripple
       budget: the signal devices set the mismatch ripple, not the
       couplings"). It found the signal devices larger than the couplings:
       the sum's pairs at 1 MHz, the drawn stages' common-source pairs at
       20 MHz. The sum's pairs went to 18u/1.5u and its coupling rhigh to
       3.5u x 609u. The goal of 46 and 40 dB is not reached in either mode;
       the rest sits in the drawn stages' signal arrays (signoff/pending,
       ripple_budget).
     - ``make ripple-budget`` (before and after tables in the datasheet);
       the four ripple rows over 30 samples in CI; ``make ripple100``
   * - R5-2
     - CI took 29.4 min and about 135 CPU-minutes on 8 cores, and 36.3 min in
       the landing's own run. A later machine may have 2 cores, and the narrow
       rows would add more.
     - blocks landings on a smaller machine
     - The ripple rows' 30 samples take the AC ratio of desired gain to
       supply-to-differential gain, and one transient bench (ripple_tran) on
       two of the same samples holds the two methods within 1 dB. The testpin
       transient is cut from 42 to 18 µs. The model bench gives each stage
       decks of its own, stepped at that stage's tones, so the model fault's
       reruns are short too. ``.ci/run`` prints the wall and CPU time of
       ``make test``.
     - ``.ci/run``'s printed wall and CPU time: 929 s and 89.5 CPU-minutes in a clean clone of 0a9bdbb (doc/ci_record.md); the ``ripple_tran_agree_1mhz`` and ``ripple_tran_agree_20mhz`` rows
   * - R5-3
     - The README's figures were stitched from several runs, and the irr plot's
       title still named one extracted stage.
     - minor
     - Every figure of the README and the datasheet comes from one whole CI
       run, recorded by scripts/ci_record.py in doc/ci_record.md. Plot titles
       name the netlists.
     - doc/ci_record.md against the README and the datasheet
   * - R5-4
     - A 0.5 V tone at 16 MHz compressed the gain by 7.9 dB at slow_cold, IIP3
       stood at 0.228 V against the 0.25 V stretch, and no compression point
       was stated.
     - costs margin (the stretch row)
     - The model benches print the input 1 dB compression point and IIP3 in
       both modes at every corner, and the datasheet states them. The
       transistor check at slow_cold finds the model's compression point 7.5
       (wide) and 8.8 dB (narrow) under the chain's, beyond its 1 dB, so the
       datasheet gives the dynamic range from the transistors and the check
       stays open (design note "Model: compression point 7.6 dB under the
       transistors'").
     - ``model.p1db_vpk``, ``model_narrow.p1db_vpk`` and ``iip3_vpk`` in CI;
       ``make compression``
   * - R5-6
     - Doubling the coupling R of stages 2 to 4 and the sum would take the
       start-up to 9.2 to 10.6 µs at slow_cold and a mode change to 8.6 to
       10 µs.
     - blocks startup_settle and mode_settle
     - Only the sum's coupling R moved (1.5 times, the drawn stages kept
       theirs), because the budget put the couplings behind the signal
       devices. Start-up and mode change at slow_cold read as before.
     - ``startup_settle``, ``startup_narrow_settle`` and ``mode_settle`` at
       slow_cold in CI
   * - R5-7
     - In narrow mode gmL halves and gm/Id rises, so the 20 MHz ripple terms
       (ωC/gmL times the mismatch) rise by 6 to 8 dB while the desired gain at
       20 MHz falls about 2 dB: the narrow mode would read about 27 to 29 dB
       against its 30 dB row.
     - blocks the narrow 20 MHz ripple row
     - The narrow ripple rows run over the same 30 samples. The 20 MHz one
       read 27.3 dB at its worst sample (CI run at 360bb4c), as expected. The
       ripple budget in both modes put 84% of its mismatch power in the drawn
       stages' common-source pairs, not in the output nodes' capacitance; the
       sum's change took it to 28.0 dB (CI run at 4d1cb3a), and it stands in
       signoff/pending with the lever trials recorded.
     - ``ripple_1mhz_narrow`` and ``ripple_20mhz_narrow`` (AC ratio, 30
       samples at tt); ``ripple_tran_agree_1mhz_narrow`` and
       ``_20mhz_narrow`` (50 mV transient on samples 1 and 2)
   * - R5-8
     - Priced at the bench costs of the time, the narrow rows would add about
       94 CPU-minutes, about 229 in all against 150.
     - blocks landings
     - The narrow ripple rows take the AC ratio with one transient bench per
       mode as the check. The narrow test pin runs one selection in 14 µs. The
       narrow start-up and both toggles of the mode pin share one run, whose
       rejection is read in that same copy from desired tones beside image
       tones. The narrow model figure has a bench of its own (model_narrow),
       so the model fault reruns only the wide one. KLU now runs the irr,
       idd and startup benches, which takes 40 to 50% off each with the same
       figures.
     - ``.ci/run``'s printed wall and CPU time with the narrow rows in: 759 s
       and 80.4 CPU-minutes in a clean clone of 360bb4c (doc/ci_record.md)
   * - R5-9
     - Moving gain back toward the front to cut ripple would take IIP3 down
       about 1.3 dB, to 0.197 V at slow_cold.
     - costs margin
     - Not used. The stages' A and the sum's gain stand as they were; the
       sum's load was trimmed back to the same gain after its pairs grew.
     - ``iip3`` stretch row at the three corners
   * - R5-11
     - ``make sim`` ran every bench at tt, met every row and still exited 2,
       because its table script could not read signoff's mismatch summary
       lines and found no figures for the ripple bench.
     - blocks the main job on a fresh machine
     - scripts/results_table.py reads every line that ``signoff sim`` prints
       (mismatch summaries with the worst sample of each judged figure, the
       shortened lines, the ``--at`` forms and the row lines) and fails on a
       line it cannot read.
     - tests/test_results_table.py on captured signoff output; ``make sim``
       in a fresh clone of 0a9bdbb with an empty HOME, which exited 0 after 611 s

Not adopted
-----------

One reviewer held that the follower's drain current keeps a DC floor of
(gmb + gd0)/G, about 17%, which would fill every null near minus 18 dB. KCL at
the follower's source, with C_H returned to a rail, gives a floor of gd0/G
only. The body effect moves the pole, and tuning C_H absorbs that. The
``stage`` bench prints the ratio of low-pass to high-pass gain at 1 and
100 MHz and the floor that follows from them. The point is reopened if the
floor exceeds 3%.

The floor does exceed it. In the first circuit it read 3.6 to 4.0% at tt and
8.8% at fast_hot, where the tails had left saturation. With the tails back in
saturation (R3-1) it reads 2.1 to 4.9% over the four stages and three corners
(stage bench in the CI run, 16 MHz stage extracted). The 8.5 MHz stage reads
highest, and there the figure includes the drawn 16 MHz stage as its load. The
point was reopened and checked against the chain. A first-order model with the
tuned poles loses 0.1 dB of its 43 dB minimum at a 3.3% floor, and the chain
measures 42.3 dB at its worst corner (``irr`` row). The plan is kept. The floor
does set each stage's own best rejection, about 20·log10(2/θ) with θ the
floor's phase error at the null, which the ``notch`` row holds for the drawn
stage (33.7 dB at its worst corner).

The budget reviewer's estimate of 20 to 40 CPU-minutes of ngspice for a full
run needs no change to the plan. The runs go in parallel on 8 cores.

Changes after the review
------------------------

Two changes to the reviewed plan came later, during layout and the crossings,
and no second reader has reviewed them. Every signal device is drawn as two 3 µm halves in
every stage, so that the drawn stage's array has a true common centroid and
all stages and the vcm copies keep one V_GS. Each load's diode carries 1.5
units and its bleeder the other 1.5 (the plan had two and one), with a 16 µm
diode, so that ss devices with bcs passives at 85 C and 1.14 V keep the
headroom budget. The rows that the plan's budgets serve were rerun at every
corner in CI and at every crossing (doc/crossings.rst).


Two more came with the model and the controller, also without a second
reader. The model puts each stage's cubic term on the common-source pair's
current rather than at the stage's input, because the stage's distortion comes
from the pair, and it adds each stage's coupling corner, a doublet of the load
near the pole and an output pole near 300 MHz, all fitted at each corner. The
controller's flow gives the clock 1 ns of uncertainty on setup and 0.1 ns on
hold, because one allowance for both overflowed the hold repair. The
model_irr26, logic_bench, logic_reset and flow rows cover them.
