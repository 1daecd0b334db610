Design notes
============

Each failure met while designing pawphase, with its cause and its fix. Each
figure names the bench and corner that made it. Figures from before the 16 MHz
stage was drawn are from the schematic. Later figures from a whole-circuit
bench run with that stage extracted from its layout and every other block from
its schematic, and the notes say where a figure is the schematic alone.

Signal unit moved to gm1 of 0.4 mS
----------------------------------

The plan's signal unit of gm1 = 0.3 mS at 30 µA needs a PMOS diode load with
gm/Id near 6 to reach A = 0.81, and sg13_lv_pmos reaches that only at
V_SG = 0.67 V (tt, w=8u l=0.5u, 60 µA). That leaves the output near 0.4 V when
slow and cold. We moved the signal unit to w=6u l=0.5u, whose gm1 is about
0.39 mS at 30 µA, so the diode can run at gm/Id near 8 and V_SG near 0.58 V.
C_H was scaled up with gm1.

Tail output conductance is higher than planned
-----------------------------------------------

sg13_lv_nmos at 30 µA has an Early voltage of only about 2.5 V at low V_DS,
whatever its length (gds 13 to 16 µS at V_DS 0.2 V for l=2u to l=4u). The
follower tail's gd0 therefore sets a high-pass floor gd0/G near 3%, not the
1 to 2% the plan assumed. We keep every tail at V_DS of 0.2 V or more, where
gds stops rising, and the stage bench prints the floor of each stage.

Wide single-finger devices mirror wrongly
-----------------------------------------

The kit's sg13_lv_nmos model gives more current per micron as one finger gets
wider. Against a w=24u diode at 30 µA, a w=48u ng=1 device carried 75 µA
(2.5 to 1) and w=96u ng=1 carried 179 µA (pps_sum_tb, tt). Every multi-unit
tail is now drawn in 24u fingers (ng=2 for two units, ng=4 for four), which
gives exactly 2 to 1 and 4 to 1.

First cut of the sum was 1.2 dB short
-------------------------------------

With gm·R at 0.975 the per-path gain came out at minus 1.16 dB at 16 MHz
(pps_sum_tb, tt). The pairs' output conductance, pps_load's rhigh across the
output and the divider between the coupling capacitor and the gate node took
the rest. The rppd load length went from 29 to 33.5 µm, which gives 0 dB per
path.

A flipped Q pair in the sum reads correct in magnitude
------------------------------------------------------

The magnitudes of 1 + j and 1 − j are equal, so an I+Q sum with the Q pair reversed still gives
+3 dB for either sequence. pps_sum_tb compares the phases of the two paths
instead.

vcm set by the test-pin replica
-------------------------------

With vcm at V_GS plus 0.25 V, a real tail's drain sat near 0.25 V at tt, but the
test-pin replica's drain must stay below the 0.3 V pin. The cascode copy ran at
50 to 75 mV of V_DS and the replica drain sat 52 mV low, for a test-pin error
of minus 2.6% (pps_testmux_tb, tt). vcm is now a follower copy over an rhigh
that drops about 0.19 V at every corner, because its falling resistance toward
fast_hot cancels the rising unit current. The price is tail headroom. At
fast_hot (vcm 0.53 V) the tails sit 19 mV below V_DSsat, the high-pass floor
reaches 8.8% and a stage's gain falls 0.52 dB from 1 to 30 MHz (stage bench,
fast_hot), which left the stage_flat row open until the replica was rebuilt
(see *Tails below V_DSsat at fast_hot*).

Replica cascode at low V_DS
---------------------------

The replica's cascode copy runs at about 0.12 V of V_DS against the follower's
0.4 V, so it needs 15 to 20 mV more V_GS. At the follower's own width the
error was minus 2.9% at fast_hot (pps_testmux_tb). Drawn 10% wider (w=6.6u) it
reads minus 1.7%. Once the replica returned its current through a PMOS mirror (see
*Tails below V_DSsat at fast_hot*), the copy ran at a follower's V_DS again and
went back to the follower's own size.

vcm was slow to settle
----------------------

vcm charges 22 coupling networks, and with one leg its source resistance (about
11 kOhm at slow_cold) gave a time constant near 1.5 µs and 6.7 µs to reach 1%
(pps_bias_tb, slow_cold). A second leg with two diode units and half the rhigh
brought it to 4.2 µs, at a cost of 30 µA.

Bias current followed the supply
--------------------------------

Without an NMOS cascode in the constant-gm core, the wide device's drain
followed vdd and the unit current moved 3.5% from 1.14 to 1.26 V
(pps_bias_tb, tt). A self-biased NMOS cascode brought that to 0.66%.

Diode-gate tap read low
-----------------------

A first transmission gate (NMOS 2 µm, PMOS 4 µm) was about 10 kOhm at 0.54 V
when slow and cold and read the diode gate 1.03% low into 1 MOhm
(pps_testmux_tb, slow_cold). At 6 and 12 µm, with a matching dummy on the
partner, it reads 0.23% low.

Conditional cards in a cell
---------------------------

An ``.if``/``.else`` choice of the C_H rail inside pps_stage broke, because
signoff's netlist writer puts a subcircuit's dot cards ahead of its devices, so
both branches were instantiated and ngspice stopped on a duplicate device. The
rail is now chosen by area. Every follower has a cap to each rail, and
``chvss`` gives the whole C_H to one and 2 µm by 2 µm (6 fF) to the other. A
zero-area cap was tried first, but the kit's mismatch model divides by the
area and every sample failed.

Stage gain falls above the pole
-------------------------------

Above the pole C_H grounds each follower's source, so every output also sees
two follower output conductances (about 40 µS against a load of 0.48 mS). A
stage's gain fell by 0.27 dB from 1 to 30 MHz at tt and by 0.52 dB at
fast_hot, where the tails had left saturation (stage bench). With the tails
back in saturation and the loads at 1.5 units the worst stage falls by 0.48 dB,
the 8.5 MHz stage at slow_cold with the extracted 16 MHz stage as its load
(stage bench in the CI run), and stage_flat is met.

High-pass floor above 3%
------------------------

The floor gd0/G read 3.6 to 4.0% at tt and 8.8% at fast_hot in the first
circuit (stage bench). A first-order model of the chain with the tuned poles
loses 0.1 dB of its 43 dB minimum rejection at a 3.3% floor, because near each
stage's own null the other stages already reject the image by far more. The
chain's measured minimum was 41.3 dB at both tt and fast_hot (irr bench), so the
floor was accepted. With the tails back in saturation it reads 2.1 to 4.9%
over the stages and corners, and the chain's minimum is 42.3 dB (CI run, 16 MHz
stage extracted).

Both ripple tones at once read 6 dB low
---------------------------------------

The first ripple bench put 50 mV at 1 MHz and 50 mV at 20 MHz on vdd together,
a 100 mV peak. The worst sample then read 39.9 dB at 1 MHz where AC gave
45.5 dB. With 5 mV the transient agreed with AC, and with 50 mV at 1 MHz alone
it read 43.0 dB (ripple bench, tt sample 30). The bench now runs one tone at a
time in two transients of the same sample. Note that 50 mV alone is still
2.5 dB worse than AC on that sample, which is real large-signal conversion.

ngspice renumbers plots after reset
-----------------------------------

After ``reset`` the first AC plot is ``ac2``, not ``ac1``, so a bench that
named the desired sweep's plot read nothing. The benches now keep the plot's
name from ``$curplot``.

Tails below V_DSsat at fast_hot
-------------------------------

The first circuit put the tails 19 mV below V_DSsat at fast_hot, only so that
the test replica's cascode fitted under the 0.3 V pin. The replica now returns
its current to the pin through a low-voltage cascoded PMOS mirror on the bias's
pc line, so the pin's voltage sets nothing inside, and the vcm drop went from
about 0.19 V to 0.25 V, sized at ff, 85 C and 1.14 V where the stack has the
least slack. The tails then keep 46 mV over V_DSsat there and the high-pass
floor at fast_hot fell from 8.8% to 3.6% (stage bench, fast_hot at 1.14 V).

Flat gain when slow and cold
----------------------------

Raising the drop with rhigh alone took the V_DS that the followers need when
slow and cold, and stage_flat read 0.52 dB at slow_cold. A drop of rppd alone
starved the tails there instead (29 mV over V_DSsat). Half rppd and half rhigh
gives 0.45 dB with 80 mV on the tails (stage bench, slow_cold).

Replica leaked when off
-----------------------

With the return mirror's diode holding the replica tail's drain up, the tail
leaked 0.47 µA at fast_hot with its gate pulled low (pps_testmux_tb). A series
switch (XSR) now opens the stack when en_ib is low, and the mux draws at most
0.16 µA off at the corners and crossings (pps_testmux_tb, crossings record).

Return mirror in triode
-----------------------

With one 20/1 unit as each cascode, the mirror's main devices sat 20 mV below
V_DSsat. Each cascode is now two units in parallel, whose lower V_SG leaves the
main devices 28 to 45 mV above V_DSsat at the three corners and 23 mV at ff
with wcs passives and -20 C (stage bench in the CI run and the crossings
record, printed as mirror_margin_min_v). That is under the 60 mV of a replica
device, so it is listed as open. The pin current stays within 0.8% of a tail
at every corner and crossing (pps_testmux_tb, crossings record).

Bias branch ratio
-----------------

XM2C had been drawn at L = 1 µm among four units of 0.5 µm. With the kit's
reverse short-channel effect it carried 0.98 of a unit (V_th 0.242 V against
0.277 V), so making the four equal moved I_u by only 0.4%, and XRS went from
20 to 20.07 µm (pps_bias_tb, tt).

Signal devices in halves
------------------------

The drawn stage needs every signal device in two halves for a common centroid.
With 3 µm halves in that stage alone, its sources sat 11 mV lower than the
other stages' at every corner, and its tails kept only 35 mV over V_DSsat at
fast_hot and 1.14 V, against 40 mV (stage bench). No shared vcm suits both,
because the other stages' pairs had only 3 mV to give. Every stage, the vcm
copies in pps_bias and the replica's follower copy now use the same two 3 µm
halves, so they share one V_GS again. The poles moved down by about 0.5%,
which was left untuned.

Extracted devices are renumbered
--------------------------------

Once the 16 MHz stage is simulated from its extracted layout, its devices are
named by number, so a bench cannot probe them. The stage bench takes that
stage's margins from its node voltages, with V_DSsat from the equal device of
a schematic stage at the same bias. The start-up bench watches the drawn
stage's tails through the bias leg that feeds their gate line, whose own time
constant is a few nanoseconds.

Layout: follower sources wired to the wrong edge
------------------------------------------------

The first LVS of pps_stage_16m left the eight follower source nets
unmatched. The layout script chose each source riser's direction from the net
name's ending, but the nets end in ``i`` or ``q`` after ``n`` or ``p`` (fl_ni),
so the I-side risers went to the Q edge. Testing the last letter fixed it.

Layout: implant gaps in the resistor block
------------------------------------------

rhigh segments at a 2.4 µm pitch leave their PCells' pSD and EXTBlock shapes
0.04 µm apart, which breaks pSD.b and EXTB.b, and the ptap strips left a pSD
notch at each ring corner. pSD, nSD and EXTBlock are now drawn across the
whole resistor block and along the ring.

Layout: coupling across the split signal array
----------------------------------------------

Splitting the signal devices into halves cost 0.23 dB of the stage's own notch
on the schematic, and the extracted stage lost another 0.41 dB to its wiring,
where the single-finger array had lost 0.07 dB (notch bench, tt). The largest
increase is gate-to-gate coupling between the p and n sides (gp_q to gn_q from
9.0 to 14.8 fF). The notch keeps about 3 dB of margin at its worst corner, so
the array was kept.

No headroom at ss, 85 C, bcs passives and 1.14 V
-------------------------------------------------

The crossings record showed that with ss devices, bcs passives, 85 C and
1.14 V, I_u rises to 41 µA and the two-unit PMOS diodes put every stage output
at 0.42 V. The stack then had 26 mV of slack in all: the tails kept 25 mV and
the pairs 1 mV over V_DSsat, and the chain's gain fell to 0.19 dB against the
3 dB of the gain row (stage and irr benches, crossings configuration). The
diode now carries 1.5 units and the bleeder the other 1.5, and the diode is
16 µm wide, so it keeps the same gmL at a lower V_SG. The outputs rose by about
90 mV, the vcm drop went up by 15 mV (XRVH and XRVP 6.5% longer) to give the
tails their share, and the replica's series switch XSR went from 10 to 30 µm,
whose drop had left the replica's follower copy only 51 mV. That crossing now
keeps 43 mV on the tails and 64 mV on the devices (stage bench, crossings
record). stage_flat improved at every corner too. It had read 0.512 dB with ff
devices, wcs passives and 85 C, and 0.4997 dB at slow_cold, both on the 8.5 MHz
stage with the extracted 16 MHz stage as its load (stage bench, crossings
record and the first CI run), and reads 0.433 and 0.483 dB now. The bleeders mirror their reference by finger count
(three 4 µm fingers against two).

Gain spread over the crossings
------------------------------

After the load change the desired gain at 16 MHz runs from 2.01 dB (ss, bcs
passives, 85 C, 1.14 V) to 8.58 dB (ff, wcs passives, -20 C) over the
crossings (irr bench, crossings record), and from 4.57 to 6.76 dB over the
three corners (gain row in the CI run). That
spread is wider than the 3 to 9 dB window, so no setting of the sum's gain
holds every crossing. First the hot crossings at 1.14 V read 2.8 to 2.9 dB and
the sum's load went from 33.5 to 38.5 µm, then the load change lifted the cold
fast crossing to 9.0 dB and it went back to 37.5 µm (irr bench, crossings
configuration, all blocks from the schematic). The hot, slow corner
with low passives is listed as open with its figure.

The diode's share followed the bleeder reference's feed
-------------------------------------------------------

Over the grid of crossings the chain's gain at 16 MHz ran from 2.0 to 10.5 dB,
and one stage's A from 0.744 to 0.917. We printed the gain's operating point at
ten points of the grid, the extremes included, with every block from its
schematic (``python3 scripts/gain_points.py``, which runs the gain_op and irr
benches of benches/blocks/gain_points.toml). The columns are the 8.5 MHz stage's
pair unit current, the gm of its two pair halves and of its diode, the sum of
drain conductances on its op_i node, the diode's current in pair units, A from
those (gm over the diode's gm plus the drain conductances), the sum's gm·R and
its gain from the same operating point, and the chain's gain from the irr bench.
The four stages are the same devices and read the same at DC. Before the change:

.. table:: Gain operating points before the load change (schematic)

   ================  =======  ==========  ===========  ======  ===========  =====  =====  ========  ======  ========
   point             unit uA  gm pair uS  gm diode uS  gds uS  diode share  A      A dB   sum gm*R  sum dB  chain dB
   ================  =======  ==========  ===========  ======  ===========  =====  =====  ========  ======  ========
   tt_typ_27c_1v20   29.8     383         397          65.2    1.330        0.828  -1.64  1.263     1.27    6.77    
   tt_typ_85c_1v14   37.1     378         424          79.7    1.419        0.751  -2.48  1.259     1.09    3.27    
   ss_bcs_85c_1v14   39.8     391         439          86.3    1.432        0.744  -2.57  1.176     0.58    2.43    
   ss_wcs_85c_1v14   31.6     339         383          73.6    1.422        0.742  -2.59  1.238     0.95    2.45    
   fs_bcs_85c_1v14   41.7     409         454          88.4    1.433        0.755  -2.44  1.231     0.94    3.38    
   ss_wcs_m20c_1v14  20.6     340         345          55.9    1.299        0.847  -1.45  1.236     1.16    7.14    
   ff_bcs_85c_1v26   45.1     433         473          79.7    1.378        0.784  -2.12  1.297     1.42    4.98    
   ff_wcs_m20c_1v14  21.7     358         352          54.8    1.254        0.879  -1.12  1.303     1.61    8.96    
   sf_wcs_m20c_1v26  21.2     347         337          49.6    1.193        0.898  -0.93  1.264     1.41    9.38    
   ff_bcs_m20c_1v26  28.6     429         408          59.9    1.217        0.917  -0.75  1.278     1.51    10.52   
   ================  =======  ==========  ===========  ======  ===========  =====  =====  ========  ======  ========

The mirrors that set the bleeder were exact (1.487 against 1.5 at every point),
but the bleeder reference was fed by the 13th tail unit XMTB with its drain at
vdd − V_SG of the reference, 0.47 to 0.66 V, while every other tail sits at 0.2
to 0.3 V. XMTB therefore carried 1.05 to 1.22 pair units, the most when cold,
and the diode kept whatever the node's three units left. Its share moved from
1.19 to 1.43 units and A by 1.6 dB, four times over in the chain.

XMTB now feeds the reference through a follower copy (XMBC, two 3 µm halves,
gate on vcm), so its drain sits where the tails' drains sit, and it carries
0.998 to 0.999 units at all ten points. The bleeders are five fingers against
the reference's three, so the diode keeps the 1.33 units that tt had before.
After the change, with the diode in two 10 µm fingers and the sum's load at 61 µm
(see below):

.. table:: Gain operating points after the load change (schematic)

   ================  =======  ==========  ===========  ======  ===========  =====  =====  ========  ======  ========
   point             unit uA  gm pair uS  gm diode uS  gds uS  diode share  A      A dB   sum gm*R  sum dB  chain dB
   ================  =======  ==========  ===========  ======  ===========  =====  =====  ========  ======  ========
   tt_typ_27c_1v20   29.8     383         439          64.6    1.335        0.760  -2.38  2.049     4.92    7.25    
   tt_typ_85c_1v14   37.1     379         452          76.5    1.335        0.717  -2.89  2.047     4.59    4.94    
   ss_bcs_85c_1v14   39.9     392         466          81.3    1.335        0.716  -2.91  1.911     4.14    4.39    
   ss_wcs_85c_1v14   31.7     339         406          70.5    1.335        0.712  -2.96  2.015     4.48    4.31    
   fs_bcs_85c_1v14   41.8     410         482          83.4    1.335        0.726  -2.78  1.999     4.46    5.26    
   ss_wcs_m20c_1v14  20.6     340         386          55.8    1.334        0.768  -2.29  2.001     4.87    7.30    
   ff_bcs_85c_1v26   45.1     433         514          76.7    1.335        0.734  -2.69  2.107     4.95    5.99    
   ff_wcs_m20c_1v14  21.7     358         403          54.9    1.334        0.783  -2.13  2.109     5.29    8.42    
   sf_wcs_m20c_1v26  21.3     347         396          50.0    1.334        0.778  -2.18  2.046     5.14    7.93    
   ff_bcs_m20c_1v26  28.6     429         476          60.2    1.334        0.801  -1.93  2.067     5.24    9.34    
   ================  =======  ==========  ===========  ======  ===========  =====  =====  ========  ======  ========

The diode's share is now 1.334 to 1.335 at every point and A moves by 1.03 dB
instead of 1.84 dB over these ten points. With the four stages extracted the
chain's gain at 16 MHz spans 3.43 to 8.37 dB over the whole grid with the sum's
load at 60 µm (irr bench at all 81 points), and the record of the grid is
doc/crossings.rst.

Follower copy starved when hot
------------------------------

With the reference at three 4 µm fingers its V_SG reached 0.76 V at ss, bcs
passives, 85 C and 1.14 V, which left the new follower copy XMBC 29 mV over
V_DSsat against the 60 mV of the headroom budget (gain_op bench at that point).
The reference and the bleeders went to 8 µm fingers, the same five to three.
XMBC now keeps 122 mV there and XMTB 46 mV.

A still moves 1.1 dB over the grid
----------------------------------

With the share held, what is left of A's spread is the ratio of the two
transconductances and the output conductance. The constant-gm bias holds gm1
by letting the unit current run from 21 µA cold to 45 µA hot, so the pair moves
from moderate toward strong inversion, and its gm/Id falls faster than the
PMOS diode's (their ratio runs from 1.24 hot to 1.31 cold). The drain
conductances on each output, mostly the three NMOS drains at L = 0.5 µm, take
12% of the load's conductance cold at 1.26 V and 16.5% hot at 1.14 V. Both lower
A when hot, so over the ten points A spans −2.96 to −1.93 dB against the budget's
±0.3 dB. Three tries, each at the ten points above:

- a 32 µm diode at 1.0 units (bleeders two to one), which moves the PMOS toward weak inversion: A spans 1.2 dB at eight of the points;
- a 10 µm diode at 1.5 units: 1.3 dB, with the output conductance at 22% when hot;
- every signal device of the 8.5 MHz stage at L = 0.7 µm, W = 4.2 µm: 1.29 dB, because the pair's gm rises when cold.

None beats the held share, so the budget stays open in signoff/pending. Holding
it needs the constant-gain bias of the plan, a replica whose loop sets the
bleeder, which is not built.

The sum's gain follows the bias core's gm·R
-------------------------------------------

The sum's gm·R is the core's gm1·R_S times a ratio of rppd lengths, and the
core's gm1·R_S is not a constant in moderate inversion. It sits nearer ln 4 when
the core is weakly inverted (cold) and nearer 1 when it is strongly inverted
(hot), so the sum's gm·R runs from 1.91 to 2.11 and its gain by about 1.1 dB over
the ten points, against ±0.4 dB. Three tries: the sum's pairs at 12 µm and at
24 µm, which moved them toward weak inversion (the spread grew to 1.13 and
1.2 dB at eight of the points), and pairs degenerated by rppd to gm·R_E ≈ 1 with
the load doubled, which halved the gm term but cost the pairs their V_DS when
hot at 1.14 V, so the chain's spread did not shrink (3.14 to 8.49 dB over the
grid on the schematic, against 3.67 to 8.90 dB without it). The sum stays as it
was and the budget stays open.

Extraction took 1 dB off the chain
----------------------------------

With all four stages extracted the chain's gain at tt fell from 6.75 dB
(schematic) to 5.77 dB (irr bench, tt), and over the grid it ran from 2.73 to
7.86 dB. The sum's rppd loads went from 37.5 to 41 µm, which centred the grid
at 3.40 to 8.55 dB (irr bench at all 81 points). The diode change below then
took 3 dB off the chain, and the loads went to 61 µm.

Stage gain fell more than 0.5 dB with the stages extracted
-----------------------------------------------------------

With every stage extracted the stage bench read a stage's gain 0.564 dB lower
at 30 MHz than at 1 MHz at slow_cold and 1.14 V, against 0.434 dB with every
stage from its schematic (stage bench, slow_cold). Removing extracted
capacitors from the bench's netlist one group at a time showed where the
difference sat. Coupling between each gate net and its own follower's source
(22 fF on gp_i in the 5 MHz stage, where the gate's TopMetal2 drop crossed a C_H
column) cost 0.06 dB, and the gate nets' coupling to their differential
partners in channel A another 0.02 dB. The gate drops now leave at the outer
coupling unit and run outside the arrays, channel A no longer puts partners
side by side, and the gate tracks are shorter. That gave 0.517 dB. The rest is
the step that every stage takes above its pole, where C_H grounds the
followers' sources and each output also sees two follower drain conductances.
That step scales with A, so the diode went to two 10 µm fingers (A from 0.83 to
0.76 at tt), which reads 0.436 dB (stage bench, slow_cold, 1.14 V, extracted),
and the sum's loads took back the 3 dB. Longer signal devices (L = 0.7 µm) were
tried first and read 0.497 dB on the schematic, because the high-pass floor
fell with the followers' drain conductance.

A bench read a margin as zero
-----------------------------

A first cut of the replica's margins in pps_testmux_tb looped over the devices
with ``foreach`` and read ``@n.xmux.$device[vds]``. ngspice takes
``$device[...]`` as an index into the variable, so the measure read an empty
vector and printed 0 at every crossing (crossings record, first run). The
bench now names each device in full.


Model: pole, floor and gain alone miss by 15 dB
-----------------------------------------------

The first fit took A, ωp and ωz of each stage from its AC response over 1 to
100 MHz and read 58.8 dB of image rejection at 26 MHz at tt against the
chain's 43.7 dB, with a residual of 12 to 15% (model bench, tt, first fit).
The input coupling corner near 0.2 MHz and a lag common to both paths, about
4 to 5° at 26 MHz, bent the three-parameter fit. Adding the coupling corner and
an output pole near 300 MHz brought the error to 0.8 dB, but the floor then
came out at 0.6 to 2.4% where the stage bench reads 3.5%. We now take the pole
and the floor from the ratio of the low-pass to the high-pass response, which
no factor common to both paths can move, and fit the common factors apart.
That left a residual of 3 to 4% as a doublet near each pole, which the model
now carries at the output node, and the error became 0.37 dB (model bench,
tt). We take the doublet to be the followers' output conductance rising across
the pole. No run has shown that cause.

Model: the cubic term is in the pair
------------------------------------

With the cubic term at the stage's input, the two-tone fit left a residual of
0.79, because the Q outputs carry third-order products 19 dB below the I
outputs (model bench, tt). The distortion comes from the common-source pair
and not from the followers, so the model puts k3 on the pair's current. The
residual fell to 0.19 and k3 agrees within 3% between two levels.

Model: the first stage read 3° of phase error
---------------------------------------------

The first single-stage test read the section's output after the state update
on the same clock, which added half a step of delay to one path (Icarus test of
one stage). The testbench now samples before the clock edge, and the model is
within 0.005 dB of the analytic response at 16 and 26 MHz.

Controller clocked twice per edge in d_cosim
--------------------------------------------

With two thresholds on the adc_bridge (0.35 and 0.65 of vdd), every real edge
of test_clk reached Icarus as 0, x, 1, so the controller counted each edge
twice (testpin bench, tt). The bridge now has a single threshold at vdd/2.

Reset never reached the controller
----------------------------------

A reset held low from time zero makes no event in the logic simulator, so the
asynchronous reset never ran and the enables stayed unknown. The dac_bridge
drove the unknown as 0 V, which hid it (testpin bench, tt). The bench now
starts the reset high and pulses it low from 0.5 to 4 µs.

Hold repair of the controller overflowed
----------------------------------------

With one clock uncertainty of 1 ns for setup and hold, the flow's hold repair
at clock-tree build stopped with RSZ-0060 after 102 buffers (flow script). The
tree's skew is propagated, so the 1 ns allowance for the tester's jitter now
applies to setup only, with 0.1 ns on hold. The 5% derate is unchanged.

Icarus reported a known 0 as unknown
------------------------------------

The reset test first read 6 unknown outputs. Icarus 13's ``$isunknown`` on a
bit of an automatic local picked by a variable index returns 1 for a known 0.
The test now compares each output with ``!== 1'b0 && !== 1'b1``, and a
variant with en_cm left out of the reset still reads 2 unknown outputs.

Controller bench too slow around the live model
-----------------------------------------------

The first controller bench drove a 16 MHz tone into the model and clocked it
for the whole run, which took 7 minutes (logic bench), because every one of
about a million model clocks does the chain's real arithmetic in Icarus. The
bench checks only the model's test output, so it now holds the model's inputs
at zero and leaves the reference copy of the model unclocked. The run takes
17 s. The model bench, which needs the chain, runs its Icarus runs two at a
time, and they now settle for 3 µs (see "CI over its time budget").

Icarus keywords in the model's testbench
----------------------------------------

The model's first testbench named variables ``sequence`` and ``table``, which
are SystemVerilog keywords, and iverilog -g2012 stopped with a syntax error.
They were renamed.

OpenROAD crashed on a violation count
-------------------------------------

The flow's final check first called ``sta::max_fanout_violation_count`` before
any ``report_check_types``, and OpenROAD stopped with signal 11 (flow script).
The slew, capacitance and fanout counts are now read from the flow's own final
metrics.

An untimed controller read as a pass
------------------------------------

With the output delays removed, the flow's timing check printed an infinite
slack rather than an error (flow script on a copy). The final check now fails
when any register input, asynchronous pin or output lacks a finite setup or
hold slack, and the script rejects any slack above 1,000 ns.

Model: the drawn stages' Q inputs need fits of their own
--------------------------------------------------------

With every stage extracted from its layout, the model's image rejection at 26
MHz was 1.28 dB off the transistors at tt, 1.97 dB at slow_cold and 0.75 dB at
fast_hot (model bench). When we cascade the stage bench's own I-driven and
Q-driven responses at 26 MHz, with the sum bench's gains, we get the chain
within 0.2 dB at all three corners, so the stage benches see what the chain sees
and the fault was in the model. The Q input of every drawn stage reads a pole 1
to 4% below that of its I input, and in stages 2 to 4 a floor up to 0.17 points
higher. A constant gain and phase ratio on the Q path, fitted over the whole
sweep, cannot follow that and came out at 0.01% and 0.05°. It matters because
the later stages pass the desired sequence and reject the image, so a 0.1%
conversion of image into desired in stage 1 or 2 moves the chain's rejection by
about 1 dB. The model also realised the phase error with an all-pass that is
exact only at the stage's pole, which gave stage 1 six times its fitted phase at
26 MHz. At slow_cold the Icarus model read 45.5 dB while the analytic response
of the same parameters read 44.2 dB, and with the phase error set to zero the
two agree within 0.02 dB.

The bench now fits each input of a stage from the sweep that drives it, with its
own A, pole, floor, coupling corner, load doublet and parasitic pole, and the
model carries both sets. Each input's currents reach the output nodes through
the load terms fitted with them, and the all-pass is gone. The constant Q ratio
is still fitted and checked, and only reported. The error is now 0.017 dB at tt,
0.020 dB at slow_cold and 0.071 dB at fast_hot (model bench). Note that each
input's fit still leaves 0.2 to 0.7% of residual, and putting one stage's fit in
place of its measured response in the cascade moves the rejection by up to 0.8
dB, so part of the agreement comes from errors that cancel between stages. No
run has shown which wiring makes the Q half slower.

CI over its time budget
-----------------------

With the four stages drawn, ``.ci/run`` took 29.4 to 36.3 min and about
135 CPU-minutes on 8 cores, against 30 min and, before the narrow mode, 100
CPU-minutes. Timed one bench at a time at tt (``signoff sim`` under
``/usr/bin/time``), the costs were not where that estimate put them. The model
bench took 22.9 CPU-minutes at tt alone (20.7 at slow_cold, 19.2 at
fast_hot), and the model fault reran it at every corner. About 1,260 s of its
1,377 went into two tone decks that held all eight extracted stages in one
matrix for 4 µs at a 0.5 ns step, the step of the 30 MHz stage's tones. The
ripple bench ran two 5 µs transients for each of its 30 samples, about 154 s a
sample, and the testpin bench a 42 µs transient at each corner, about 3 min.

We fixed each at its cause. The model bench now gives each stage decks of its
own (benches/model/stage.sp), stepped at 32 points a period of that stage's
upper tone. A stage alone costs about a third as much per point as the combined
deck. The ripple rows take the AC ratio of desired gain to supply-to-differential
gain (about 9 s a sample), and the ripple_tran bench keeps the 50 mV transient on
samples 1 and 2 of the same 30, where it reads within 0.85 dB of the AC at 1 MHz
and 0.15 dB at 20 MHz. The testpin bench is 18 µs long (below). At tt the model
bench now takes 2.3 CPU-minutes, the ripple bench's 30 samples 2.9 and testpin
1.3, and the model fault's reruns 10.4 for three corners.

The gap between transient and AC grows where the rejection is high. At sample 2
the transient reads 55.3 dB and the AC 56.2 dB at 1 MHz, where the differential
ripple is 0.1 mV. At the 30 samples' worst, sample 20, the AC reads 45.11 dB at
1 MHz and 35.47 dB at 20 MHz, where the transient read 44.8 and 35.4 dB in the
last CI run.

Model: tone fits leaned on the coupling network's start
-------------------------------------------------------

While shortening the model bench we found that its cubic fits moved with the
window. The tones started in sine phase, and the input coupling network (about
220 kHz at tt, 140 kHz at slow_cold) answered with an exponential of about
0.7 µs that leaked into the product bins. The 5 MHz stage's k3 read 5.36, 5.20
or 5.16 for windows at 2 to 4, 2.5 to 4.5 or 3 to 5 µs (model bench, tt).
Each tone now starts in the phase that the stage's coupling corner, fitted from
its AC sweep at that corner, gives it in steady state, and the sum's tones in
the phase of its typical corner. After 0.5 µs k3 is within 0.5% of its
settled value. The bench reads the simulator's own points and resamples them
with a cubic, because ``linearize`` at 32 points a period read a tone up to
0.5% low. The 5 MHz stage's k3 fell by 3 to 5.8% and the 8.5 MHz stage's by
0.8 to 1.8%, the two levels of each stage now agree within 0.5% (3% before),
and IIP3 rose by 0.5 to 0.9% at the three corners (model bench).

Test-pin current read while the bias still drifted
--------------------------------------------------

In the 42 µs testpin bench, en_ib rose at 8 µs and the current was read at 14
to 16 µs. Reading it in 0.5 µs windows showed that at slow_cold the error was
still drifting with the time since power-up, and that raising en_ib at 4.5 µs
gave the same error at the same absolute time. The replica's current settles
with a time constant of 1.1 to 1.3 µs at tt and fast_hot, and the two voltage
selections within 0.5 µs of their enable. The frames now come in the order
en_cm, en_vg, en_ib, with stop bits at 4.6, 8.3 and 11.9 µs, and the current
is read 4 to 6 µs after en_ib, so the run ends at 18 µs. The slow_cold current
error moved from 0.0718 to 0.0788%, nearer its settled value of about 0.078%
(testpin bench, slow_cold).

``make sim`` failed on the mismatch lines
-----------------------------------------

Run as a new user would, ``make sim`` met every row and still exited 2. Its
table script read only the per-corner summary lines, and ``signoff sim`` prints
a mismatch bench as a range (``irr tt mismatch: irr_min_db=35.396..45.739(sigma
2.54), ...``). The script called those lines failed and found no figures for the
ripple bench, which prints nothing else. It now reads the mismatch, shortened,
``--at`` and row lines, takes the worst sample of each judged figure from the
row line, and fails on any line it cannot read (tests/test_results_table.py, on
captured output).

Mode switches moved the wide bias
---------------------------------

The first cut of the narrow mode put a 4 µm NMOS switch across each narrow
segment and left the wide resistors as they were. In wide mode the unit current
then fell 2.6% (30.45 to 29.65 µA) and the drop across XRN rose 5% (pps_bias
alone, tt), because each switch's on-resistance added to its resistor: about
400 Ω across XRN and 500 Ω across XRB, whose sources sit near 0.45 V, and 150 Ω
at vss. The switches are now 16 µm (40 µm for the gm-setting resistor) and each
wide resistor is shortened by its switch's on-resistance. The wide unit current
is 30.46 µA at tt and core gm1 is within 0.25% of its old value at the three
corners (pps_bias alone), and irr, gain and the wide ripple without mismatch
read as before to 0.02 dB (irr and ripple benches, tt).

Narrow tails short of headroom
------------------------------

With a 9 µm narrow segment under vcm the tails kept only 24 to 30 mV over
V_DSsat in narrow mode (stage bench, tt, 1.14 to 1.26 V), against 40 mV. The
vcm drop is I_u times R, and I_u falls to 0.375 of wide while the tails'
V_DSsat falls only about 20%, so R must rise about 2.2 times, not 1.6. With an
18 µm segment the smallest tail margin in narrow mode is 68 mV (stage bench,
slow_cold at 1.14 V) and the smallest device margin 0.30 V.

Narrow ripple transient read before the couplings settled
---------------------------------------------------------

At narrow=1 the ripple_tran bench read 1.17 dB from the AC ratio at 1 MHz on
sample 2 (56.9 against 58.1 dB), past its 1 dB row. The transient starts the
ripple tone from the operating point and reads it after 3 µs, and in narrow mode
vcm's follower copies run at 0.375 of the current, so the shared source that
charges the 22 coupling networks is slower and the start transient had not
died away. With the window 7 to 9 µs the same sample agrees within 0.26 dB
(ripple_tran bench, tt). The deck now settles 3 µs in wide mode, as before, and
7 µs in narrow mode, and its post reads the last 2 µs of each run.

Mismatch samples drawn anew with the mode's devices
---------------------------------------------------

The narrow mode adds 14 devices to pps_bias and pps_sum. The kit draws each
device's mismatch in netlist order from the sample's fixed seed, so every
device after the new ones now takes other values, and each of the 30 samples
is a different circuit from the one of the same number before. The wide
ripple_1mhz row's worst sample moved from 45.1 dB (sample 20) to 41.9 dB
(sample 29) and ripple_20mhz from 35.5 to 35.1 dB (sample 15), while the
median over the 30 stayed at 51.1 dB at 1 MHz, and the chain without mismatch
reads 57.90 dB before and 57.92 dB after at 1 MHz, 60.53 dB both times at
20 MHz (ripple bench, tt). The circuit's wide supply rejection is unchanged; the
worst of 30 is a small sample of a spread with σ near 5.6 dB. The ripple
budget of Supply rejection is worked in both modes next, on these samples.

A bias copy left without its mode pin
-------------------------------------

When the narrow pin was wired into every bench, the model's stage deck kept one
bias instance, the load stage's (xbias_load), on the old port list, and the
wide model bench stopped with "Too few parameters for subcircuit type
pps_bias". The edit had matched each deck's first bias instance only. The pin
was added, and every deck that places pps_bias or pps_sum was searched for the
old port lists. The wide model bench then printed the same figures as before,
line for line (model bench, tt).

Mode bench: products of the desired tones in the image bins
-----------------------------------------------------------

The mode bench reads the rejection after a toggle from one copy, with desired
tones at 7, 9, 11 and 13 MHz and image tones at 8 and 12 MHz. At 10 mV a tone it
read 49.4 dB at 8 MHz in wide mode against 57.2 dB from the AC (tt), because two
desired tones and an image tone mix into the desired sequence at 8 and 12 MHz
(7 + 9 − 8 MHz, for example), and that product passes at the full desired gain.
No set of tones on a 1 MHz grid avoids such products. With the desired tones at
1 mV and the image tones at 10 mV the settled figures lie within 0.75 dB of the
AC at all three corners in both modes. The largest step sets the error at 8 MHz
too (3.0 dB above the AC at 5 ns, 0.4 dB at 2 ns), so the bench steps at 2.5 ns
and keeps its narrow start-up segment to 20 µs to hold its CPU time.

``make sim`` failed on a pending row
------------------------------------

In a fresh clone of 1e513cc with an empty HOME, ``make sim`` printed its table
and exited 2, because ``signoff sim`` exits 1 when any row misses and the
narrow 20 MHz ripple row, which signoff/pending lists, misses. Its table also
named the narrow rows against the wide ripple figures, since a row's worst
sample was copied to every other place of its bench, a place held by a row of
its own included. scripts/results_table.py now takes signoff's exit status and
signoff/pending: a status of 1 stands only when every missed row is listed there
(and is printed as open), any other miss or status fails. Each place keeps the
row that holds it (tests/test_results_table.py, on a captured ripple run in both
modes).

Ripple budget: the signal devices set the mismatch ripple, not the couplings
----------------------------------------------------------------------------

The plan held the coupling networks of stages 2 to 4 and the sum to be the
largest term of the mismatch ripple at 1 MHz. The budget bench
(``make ripple-budget``, scripts/ripple_budget.py) measures it instead. It runs
the ripple bench's circuit at tt on the schematic netlists, without mismatch,
with one handle per element in a bench-level copy of the netlist: a DC source
in series with the gate of each MOS group (the two halves of a signal device
are one group), a series resistor at one end of each resistor chain and a
capacitor across each capacitor array. Each handle is stepped up and down by a
small offset (0.5 mV, or 0.1% of R or C) and the supply-to-differential gain it
adds at 1 and 20 MHz is read by AC. Times the kit's sigma for that element
(read from the kit's mismatch parameters, and for the resistors from 400
mismatched copies of each geometry in one run), summed in quadrature and set
against the desired gain, that gives the rejection left by mismatch at one
sigma, and the median of the worst of 30 draws from those terms is the expected
worst of a 30-sample run.

The budget agrees with the 30-sample runs at the median: on the schematic of
ff6ae58's parent it predicts 53.0 and 44.4 dB in wide mode where the run read
54.3 and 44.3 dB, and 49.4 and 36.1 dB in narrow mode against 48.2 and
37.6 dB. The worst samples at 1 MHz fall 2 to 4 dB below its expected worst,
because the worst sample (19 on the schematic) holds a product of two
mismatches: with stage 4's mismatch or the sum's set to nominal, that sample's
ripple at the output falls from 6.9 to 0.4 or 3.7 mV/V. A budget of single
offsets cannot hold such products, so the rows stay the judge.

The signal devices were the largest class in both modes (tables in the
datasheet, Supply rejection). At 1 MHz the sum's pairs led in wide mode (37%
of the power): each pair's output conductance (15 µS at l = 0.5 µm) against its
5.2 kΩ rppd load passes about 8% of the supply to the output, and a threshold
offset moves that share between outp and outn. At 20 MHz the common-source
pairs of stages 4 and 2 hold 77% (wide) and 84% (narrow) of the power. A pair on
a shared tail sees the common-mode ripple of its gates, and the body effect
leaves part of it across gate and source, so a gm mismatch between the two
devices turns it into a differential current. A 1% gm step on one device of
stage 4 reads 46 dB on its own in narrow mode, while moving the same DC
current between its loads reads 57 dB, and 100 fF more on the pair's source or
on the outputs moves it by under 1 dB. The coupling networks of stages 2 to 4
and the sum held 28% at 1 MHz in wide mode and 8% in narrow mode.

The fix went to the sum, which is not drawn: its pairs went from 6u/0.5u to
18u/1.5u (nine times the area, the same W/L, so the same overdrive and gain
slope), and its coupling rhigh from 2.5u x 290u to 3.5u x 609u (1.5 times R,
about three times the area). The load lengths were trimmed back to the gain at
16 MHz (56.8 then 58.4 µm, narrow segment 66 µm). The signal devices of the
four drawn stages (3u/0.5u halves in the common-centroid arrays) are what is
left, and they would need the arrays redrawn. The drawn stages' coupling rhigh
at 1.3 times R would add about 0.6 dB at 1 MHz in wide mode by the budget, and
was left.

Ripple budget steps landed on another operating point
-----------------------------------------------------

The first budget runs took one step up from rest per element, and one element
of the narrow run (a coupling resistor of stage 2) read 41 dB where alone it
reads 76 dB. Each AC run solves the operating point anew, and 8 of about 300 in
that run needed source stepping, whose solution need not be the same. Each element
now takes a step up and a step down (a resistor or capacitor handle rests at two
steps, so that no step takes it near zero, where one run lost its operating
point), and the two must move the output alike
within 10% (or by less than 3% of the total in quadrature). Elements that fail
are run again in a deck of their own, twice at most, and the bench fails if any
still fails. Devices that carry no current in operation (under 1 nA: the
start-up branch, the open test switches and the mode inverter) are not stepped,
because their mismatch moves no current and their steps only test convergence.
The inverter's NMOS, on at 0 V in narrow mode, failed the check that way.

Model: compression point 7.6 dB under the transistors'
------------------------------------------------------

The model's input 1 dB compression point at slow_cold, 0.095 V peak in wide
mode and 0.069 V in narrow mode, lies 7.6 and 8.8 dB under what the extracted
chain gives at the same corner (0.228 and 0.191 V, ``make compression`` at
4d1cb3a). The
model puts one cubic on each stage's pair, fitted to the two-tone products, so
it matches the chain's IIP3 (0.241 V against the model's 0.230 V at
slow_cold) but compresses far earlier: the transistors are only 0.03 dB down at
30 mV, a quarter of what their own IM3 implies, and in narrow mode their gain
first rises by up to 1 dB before it falls. The memoryless cubic cannot hold
both. The datasheet states the model's figure as asked with the transistor
check beside it, takes the dynamic range from the transistors, and the check
stays open in signoff/pending. A compression term fitted to a one-tone
transistor sweep is the fix.

Noise benches without rows
--------------------------

``signoff run`` leaves out a bench that no row uses, so the noise benches in
signoff/pawphase.toml never ran in CI. They state figures and judge none, so
they get no invented limits: ``make noise`` runs them with ``signoff sim`` at the
three corners and ``make test`` calls it, so every CI run prints them.

Ripple at 1 MHz is set by the pairs, not the coupling networks
--------------------------------------------------------------

The ripple budget of Supply rejection took the coupling networks of stages 2 to
4 and the sum as the largest term at 1 MHz, and their R, their area and vcm as
the levers. On the schematic that does not hold. scripts/ripple_classes.py
reruns the 30 samples of a ripple run with mismatch on one class of devices
alone, and gives each class's rms over the samples (ripple bench, tt, every
block from its schematic, at 4e01c15):

=====================================  ==========  ============  ===========  =============
Mismatch on                            1 MHz wide  1 MHz narrow  20 MHz wide  20 MHz narrow
=====================================  ==========  ============  ===========  =============
every device                           50.2 dB     46.6 dB       42.9 dB      34.7 dB
coupling rhigh, stages 2 to 4 and sum  57.4 dB     60.2 dB       83.1 dB      76.6 dB
pairs of the four stages               56.6 dB     51.0 dB       43.3 dB      34.4 dB
pairs of the sum                       54.6 dB     50.8 dB       56.5 dB      48.7 dB
every device but those coupling rhigh  52.7 dB     47.9 dB       44.0 dB      36.4 dB
=====================================  ==========  ============  ===========  =============

The coupling rhigh carry about a fifth of the variance at 1 MHz in wide mode
and a twentieth in narrow mode. With them ideal the worst of 30 samples reads
44.5 and 41.5 dB, short of the 46 dB goal, so no lever on the coupling networks
alone reaches it.

Each lever was tried alone on the schematic (ripple bench at tt, start-up and
mode benches at slow_cold). The devices that the two vcm levers add were given
mm_ok=0 for the trial, so that every other device kept its draw and the samples
compare one by one. Each lever did what its arithmetic said to its own term and
little to the total. A coupling R of 1.3 times raised that term by 3.0 dB and
the worst sample by 0.2 dB, for 6.1 µs of start-up against 5.3 µs. At 1.5 times
the term rose by 4.6 dB and the worst by 0.3 dB, for 6.6 µs. Twice the rhigh
area at the same R raised the term by 3.1 dB and left the worst where it was. A
vcm source twice as stiff (four legs and the drop halved) settled start-up in
4.9 µs but lowered vcm's ripple from 0.30 to 0.21 of the supply's, so each
network sees more of it, and the worst sample fell by 0.5 dB. vcm fed through
10.5 kΩ with 10 pF to vdd carries 0.61 of the supply's ripple. It raised the
coupling term by 4.3 dB, lowered the first stage's from 77.9 to 71.7 dB, and
raised the worst sample by 1.4 dB in wide and 0.8 dB in narrow mode at 1 MHz,
and by 0.8 and 0.7 dB at 20 MHz, but the rms over the 30 samples at 1 MHz by
only 0.5 dB in wide mode, and it lowered the narrow rms from 46.6 to 46.3 dB.
It costs 7.5 µs of start-up and 8.3 µs of mode change, and with it the
ripple_tran bench's 20 MHz transient read 1.21 dB from the AC ratio on sample 2
against the row's 1 dB (0.13 dB without the filter, tt, on the samples that its
two added devices draw anew). With 54 kΩ and 5 pF it gained 2.0 and 1.1 dB,
but the networks' common charge then flows through the resistor, and start-up
took 18.3 µs against the 10 µs limit. None of these levers was kept in the
cells as tried. The sum's own coupling rhigh later went to 1.5 times R at three
times the area, together with its pairs (note "Ripple budget: the signal
devices set the mismatch ripple, not the couplings").

The pairs convert the ripple through their DC imbalance. A 3 mV offset on one
pair of the 16 MHz stage reads 67.8 dB at 1 MHz with no other mismatch, and
64.6 dB with that pair's tails made ideal current sources, so the tails' output
conductance is not the path. A 0.58 µA current drawn from one output and fed
into the other, with no device mismatch at all, reads 58.7 dB (AC of the ripple
bench, tt, schematic). We read this as the unbalanced currents moving the two
loads' operating points apart, so that the outputs follow the supply by
different fractions, and narrow mode's halved gmL would double that difference.
No run has yet held the loads fixed to confirm it. The levers left are how
closely the output nodes follow the supply and the pairs' offset.
