Design notes
============

Each failure met while designing pawphase, with its cause and its fix. Every
figure is from the schematic, and the bench and corner that made it are named.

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

|1 + j| equals |1 − j|, so an I+Q sum with the Q pair reversed still gives
+3 dB for either sequence. pps_sum_tb compares the phases of the two paths
instead.
