Test-mode controller (pps_testctl)
==================================

pps_testctl (rtl/pps_testctl.sv) selects the test mux's input from a serial
frame that the tester shifts in. It is a busy flag, a 5-bit bit counter, an 18-bit shift
register and three enable flip-flops, all on test_clk with an asynchronous
reset, 27 flip-flops in all. The tester program, the controller and its bench
are written against the frame below.

The controller leaves reset with en_ib, en_cm and en_vg low, which is normal
operation. A tester selects one test-mux input by shifting one frame on
test_sdi. At most one enable is ever high.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - test_clk
     - in
     - serial clock, up to 10 MHz. test_sdi is sampled on its rising edge.
   * - test_sdi
     - in
     - serial data, most significant bit first. Low when idle.
   * - test_rst_n
     - in
     - asynchronous reset, active low. All enables go low and the controller
       is idle. It must be held low from power-up until vdd has settled,
       because the flip-flops have no power-on reset.
   * - en_ib, en_cm, en_vg
     - out
     - test-mux selects (tail replica, output common mode, diode gate)

Frame
-----

A frame is 19 bits: the 16-bit key 0xA5C3, a 2-bit code and a stop bit that
must be 1. The key's first bit is 1, and that bit starts the frame. While
idle, clocks with test_sdi low are ignored, so a tester may give any number of
idle clocks before a frame.

.. list-table::
   :header-rows: 1

   * - Code
     - Selection
   * - 00
     - none (normal operation)
   * - 01
     - en_ib, the tail replica
   * - 10
     - en_cm, the output common mode
   * - 11
     - en_vg, the diode gate

Every enable goes low at the rising edge that samples the start bit, so a
change of selection passes through the whole frame with all enables low. At
the rising edge that samples the stop bit, the controller checks the key and
the stop bit. A correct key with a stop bit of 1 raises the enable of a
non-zero code. A wrong key, code 00 or a stop bit of 0 leaves them all low.
Either way the controller returns to idle at that edge, and no further clock
is needed for the enable to rise.

Clocks that continue with test_sdi low after a frame are idle clocks, and the
selection holds. A tester that has lost count resynchronises by giving 19
clocks with test_sdi low. That finishes any frame in progress with all
enables low, because the stop bit of that frame is sampled low, and leaves the
controller idle.

The stop bit is there for a tester that loses count inside a frame. Say it has
shifted the key and a first code bit of 1 and then sends its low clocks. With
an 18-bit frame, the first low clock would complete code 10 behind a correct
key, so en_cm would rise and the idle clocks after it would hold it, leaving
outp and outn tied to the pin. With the stop bit, that clock is the second
code bit and the next one is a stop bit of 0, so nothing is raised.

The controller's bench must cover idle clocks before and after a frame, a
tester that stops exactly at the 19th clock, a wrong key, code 00, a reset in
the middle of a frame, resynchronisation with 19 low clocks from every bit
position of a frame, and a change of selection passing through all enables
low.

Verification
------------

.. list-table::
   :header-rows: 1

   * - Check
     - What it does
     - Row
   * - tb/pps_testctl_tb.sv
     - drives frames at 10 MHz into pps_testctl, whose enables drive the
       real-number model's test mux, and compares the enables and the model's
       test pin with a reference decoder at every clock edge. It covers every
       case listed above, every single-bit error of the key, a stop bit of 0,
       and test_sdi moving away from the rising edge. It prints the count of
       failed checks.
     - logic_bench (logic.failures = 0)
   * - tb/pps_testctl_reset_tb.sv
     - starts Icarus with test_clk and test_sdi unknown or toggling, asserts
       test_rst_n, and counts outputs that are x or z in reset and after its
       release with idle clocks
     - logic_reset (logic.reset_unknown_outputs = 0)
   * - scripts/flow.sh
     - takes the controller through the PDK's stock OpenROAD flow (flow/)
       with both the slow and the fast library, a 100 ns clock and a 5% derate,
       then times the routed design at each corner on its own
     - flow_setup, flow_hold, flow_violations
   * - benches/testpin.sp
     - runs pps_testctl in Icarus through ngspice's d_cosim inside the
       whole-circuit transient. The tester's clock, data and reset reach it
       through 1 kΩ with 2 ns edges, and its enables reach the test mux
       through 1 kΩ with 3 ns edges.
     - testpin, testpin_cm, testpin_vg

scripts/logic_bench.sh runs both Icarus benches and is the logic bench of
signoff/pawphase.toml. The planted fault testctl_stop_bit_unchecked removes the
stop-bit check, and the logic bench fails with it.

The flow's violation count adds detailed-routing DRC errors, antenna nets,
max-slew, max-capacitance and max-fanout counts, and the findings of the PDK's
minimal KLayout deck on the final GDS. That deck runs without its density
rules, which judge a whole chip after fill rather than a 150 µm block.
