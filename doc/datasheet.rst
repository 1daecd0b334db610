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
@RUN@. In that run the whole circuit is simulated in ngspice with the 16 MHz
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

@ELECTRICAL@

Image rejection and gain
------------------------

.. image:: plots/irr_corners.png

Image rejection is the desired-sequence gain over the image-sequence gain at the
same frequency, from an AC run with quadrature sources through 1 kΩ (irr bench).
Gain is the differential output over the differential voltage at the I input
pins. The figure shows the three corners of @RUN@.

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

@TESTMODE@

Real-number model
-----------------

@MODEL@

Area
----

Only the 16 MHz stage is drawn. It measures 197.06 × 285.56 µm (56,272 µm²
against its budget of 60,000 µm²), with no DRC errors in the PDK's KLayout deck
and an LVS match (`signoff run signoff/pps_stage_16m.toml` in @RUN@). Its
extracted wiring adds 1,468 fF. The other blocks are not drawn, so the IP's
total area is not measured.

Crossings and mismatch
----------------------

Beyond the three corners, each block's shortest bench and the chain's AC bench
were run once outside CI at the crossings of the specification's ranges (slow
and cold at both supplies, fast and hot at 1.14 V, and ss and ff devices against
bcs and wcs passives at both temperature ends). The record is in the crossings
document (`make crossings`). Image rejection stays at 42.3 dB or more at every
crossing and the headroom budget is met at each of them. The gain at 16 MHz
spreads from 2.01 dB (ss, bcs passives, 85 °C, 1.14 V) to 8.58 dB (ff, wcs
passives, -20 °C, 1.14 V), so the lowest crossing misses the 3 dB floor.

@OPEN@
