* pawphase_core: four-stage active polyphase filter, I/Q sum and test mux

.subckt pawphase_core inp_i inn_i inp_q inn_q outp outn test en_ib en_cm en_vg narrow iref_load vcm vdd vss

* bias, one leg a block; narrow halves every gm1 and with it every pole
xbias vdd vss iref1 iref2 iref3 iref4 iref5 iref_test iref_load vcm pc narrow pps_bias

* stages, poles at 5, 8.5, 16 and 30 MHz
* The first stage's gates follow the ground-referenced mixer, so its C_H go to vss.
xs1 inp_i inn_i inp_q inn_q s1_pi s1_ni s1_pq s1_nq iref1 vcm vdd vss pps_stage_5m
xs2 s1_pi s1_ni s1_pq s1_nq s2_pi s2_ni s2_pq s2_nq iref2 vcm vdd vss pps_stage_8m5
xs3 s2_pi s2_ni s2_pq s2_nq s3_pi s3_ni s3_pq s3_nq iref3 vcm vdd vss pps_stage_16m
xs4 s3_pi s3_ni s3_pq s3_nq s4_pi s4_ni s4_pq s4_nq iref4 vcm vdd vss pps_stage_30m

* I/Q sum, its load switched with the mode to keep its gain
xsum s4_pi s4_ni s4_pq s4_nq outp outn iref5 vcm vdd vss narrow pps_sum

* test mux, diode-gate tap on the first stage's op_i with dummies on its other three outputs
xmux test en_ib en_cm en_vg s1_pi s1_ni s1_pq s1_nq outp outn iref_test pc vcm vdd vss pps_testmux

* wire estimates between blocks
XCW_S1PI s1_pi vss cparasitic c=15f
XCW_S1NI s1_ni vss cparasitic c=15f
XCW_S1PQ s1_pq vss cparasitic c=15f
XCW_S1NQ s1_nq vss cparasitic c=15f
XCW_S2PI s2_pi vss cparasitic c=15f
XCW_S2NI s2_ni vss cparasitic c=15f
XCW_S2PQ s2_pq vss cparasitic c=15f
XCW_S2NQ s2_nq vss cparasitic c=15f
XCW_S3PI s3_pi vss cparasitic c=15f
XCW_S3NI s3_ni vss cparasitic c=15f
XCW_S3PQ s3_pq vss cparasitic c=15f
XCW_S3NQ s3_nq vss cparasitic c=15f
XCW_S4PI s4_pi vss cparasitic c=15f
XCW_S4NI s4_ni vss cparasitic c=15f
XCW_S4PQ s4_pq vss cparasitic c=15f
XCW_S4NQ s4_nq vss cparasitic c=15f
XCW_VCM vcm vss cparasitic c=100f
XCW_PC pc vss cparasitic c=30f
.ends pawphase_core
