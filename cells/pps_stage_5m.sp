* pps_stage_5m: the 5 MHz stage, drawn
.subckt pps_stage_5m ip_i in_i ip_q in_q op_i on_i op_q on_q iref vcm vdd vss

* The coupling capacitors are drawn as cap_cmim units of 22.16 um square (491 um2) and
* C_H as units of 21.78 um square (474 um2), one instance a unit. The kit's
* LVS merges parallel cap_cmim by area and perimeter, so a single square device would
* not match the drawn array.

* input coupling, 4 units (2.9 pF) into 229 kOhm, corner 240 kHz
* Bottom plates go on the driven pins, so that their substrate parasitic loads
* the previous stage and not the gate.
XCC_PI_1 gp_i ip_i cap_cmim w=22.16u l=22.16u
XCC_PI_2 gp_i ip_i cap_cmim w=22.16u l=22.16u
XCC_PI_3 gp_i ip_i cap_cmim w=22.16u l=22.16u
XCC_PI_4 gp_i ip_i cap_cmim w=22.16u l=22.16u
XCC_NI_1 gn_i in_i cap_cmim w=22.16u l=22.16u
XCC_NI_2 gn_i in_i cap_cmim w=22.16u l=22.16u
XCC_NI_3 gn_i in_i cap_cmim w=22.16u l=22.16u
XCC_NI_4 gn_i in_i cap_cmim w=22.16u l=22.16u
XCC_PQ_1 gp_q ip_q cap_cmim w=22.16u l=22.16u
XCC_PQ_2 gp_q ip_q cap_cmim w=22.16u l=22.16u
XCC_PQ_3 gp_q ip_q cap_cmim w=22.16u l=22.16u
XCC_PQ_4 gp_q ip_q cap_cmim w=22.16u l=22.16u
XCC_NQ_1 gn_q in_q cap_cmim w=22.16u l=22.16u
XCC_NQ_2 gn_q in_q cap_cmim w=22.16u l=22.16u
XCC_NQ_3 gn_q in_q cap_cmim w=22.16u l=22.16u
XCC_NQ_4 gn_q in_q cap_cmim w=22.16u l=22.16u

* coupling rhigh, 2u x 330u each (660 um2, for 0.2% match against supply ripple), drawn
* as six 55 um segments joined in metal and interleaved with the other three resistors
XRC_PI_1 gp_i rpi_1 vss rhigh w=2u l=55u
XRC_PI_2 rpi_1 rpi_2 vss rhigh w=2u l=55u
XRC_PI_3 rpi_2 rpi_3 vss rhigh w=2u l=55u
XRC_PI_4 rpi_3 rpi_4 vss rhigh w=2u l=55u
XRC_PI_5 rpi_4 rpi_5 vss rhigh w=2u l=55u
XRC_PI_6 rpi_5 vcm vss rhigh w=2u l=55u
XRC_NI_1 gn_i rni_1 vss rhigh w=2u l=55u
XRC_NI_2 rni_1 rni_2 vss rhigh w=2u l=55u
XRC_NI_3 rni_2 rni_3 vss rhigh w=2u l=55u
XRC_NI_4 rni_3 rni_4 vss rhigh w=2u l=55u
XRC_NI_5 rni_4 rni_5 vss rhigh w=2u l=55u
XRC_NI_6 rni_5 vcm vss rhigh w=2u l=55u
XRC_PQ_1 gp_q rpq_1 vss rhigh w=2u l=55u
XRC_PQ_2 rpq_1 rpq_2 vss rhigh w=2u l=55u
XRC_PQ_3 rpq_2 rpq_3 vss rhigh w=2u l=55u
XRC_PQ_4 rpq_3 rpq_4 vss rhigh w=2u l=55u
XRC_PQ_5 rpq_4 rpq_5 vss rhigh w=2u l=55u
XRC_PQ_6 rpq_5 vcm vss rhigh w=2u l=55u
XRC_NQ_1 gn_q rnq_1 vss rhigh w=2u l=55u
XRC_NQ_2 rnq_1 rnq_2 vss rhigh w=2u l=55u
XRC_NQ_3 rnq_2 rnq_3 vss rhigh w=2u l=55u
XRC_NQ_4 rnq_3 rnq_4 vss rhigh w=2u l=55u
XRC_NQ_5 rnq_4 rnq_5 vss rhigh w=2u l=55u
XRC_NQ_6 rnq_5 vcm vss rhigh w=2u l=55u

* tail gate line, takes iref
XMTR iref iref vss vss sg13_lv_nmos w=24u l=2u ng=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u

* Every signal device below is two 3 um halves, drawn point-symmetric about the
* array's centre, so that all twelve share one centroid.

* common-source pairs, each on a two-unit tail
* Tails are repeated 24 um units. A single 48 um finger carries 25% more current than
* two units in the kit's model, which unbalances LP against HP.
XMA_PI_1 op_i gp_i sp_i vss sg13_lv_nmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMA_PI_2 op_i gp_i sp_i vss sg13_lv_nmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMA_NI_1 on_i gn_i sp_i vss sg13_lv_nmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMA_NI_2 on_i gn_i sp_i vss sg13_lv_nmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMA_PQ_1 op_q gp_q sp_q vss sg13_lv_nmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMA_PQ_2 op_q gp_q sp_q vss sg13_lv_nmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMA_NQ_1 on_q gn_q sp_q vss sg13_lv_nmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMA_NQ_2 on_q gn_q sp_q vss sg13_lv_nmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMT_IA sp_i iref vss vss sg13_lv_nmos w=24u l=2u ng=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u
XMT_IB sp_i iref vss vss sg13_lv_nmos w=24u l=2u ng=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u
XMT_QA sp_q iref vss vss sg13_lv_nmos w=24u l=2u ng=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u
XMT_QB sp_q iref vss vss sg13_lv_nmos w=24u l=2u ng=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u

* low-pass correction followers
XML_NI_1 op_i gn_i fl_ni vss sg13_lv_nmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XML_NI_2 op_i gn_i fl_ni vss sg13_lv_nmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XML_PI_1 on_i gp_i fl_pi vss sg13_lv_nmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XML_PI_2 on_i gp_i fl_pi vss sg13_lv_nmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XML_NQ_1 op_q gn_q fl_nq vss sg13_lv_nmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XML_NQ_2 op_q gn_q fl_nq vss sg13_lv_nmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XML_PQ_1 on_q gp_q fl_pq vss sg13_lv_nmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XML_PQ_2 on_q gp_q fl_pq vss sg13_lv_nmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u

* high-pass followers
XMH_NQ_1 op_i gn_q fh_nq vss sg13_lv_nmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMH_NQ_2 op_i gn_q fh_nq vss sg13_lv_nmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMH_PQ_1 on_i gp_q fh_pq vss sg13_lv_nmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMH_PQ_2 on_i gp_q fh_pq vss sg13_lv_nmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMH_PI_1 op_q gp_i fh_pi vss sg13_lv_nmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMH_PI_2 op_q gp_i fh_pi vss sg13_lv_nmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMH_NI_1 on_q gn_i fh_ni vss sg13_lv_nmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMH_NI_2 on_q gn_i fh_ni vss sg13_lv_nmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u

* follower tails
XMTL_NI fl_ni iref vss vss sg13_lv_nmos w=24u l=2u ng=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u
XMTL_PI fl_pi iref vss vss sg13_lv_nmos w=24u l=2u ng=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u
XMTL_NQ fl_nq iref vss vss sg13_lv_nmos w=24u l=2u ng=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u
XMTL_PQ fl_pq iref vss vss sg13_lv_nmos w=24u l=2u ng=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u
XMTH_NQ fh_nq iref vss vss sg13_lv_nmos w=24u l=2u ng=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u
XMTH_PQ fh_pq iref vss vss sg13_lv_nmos w=24u l=2u ng=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u
XMTH_PI fh_pi iref vss vss sg13_lv_nmos w=24u l=2u ng=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u
XMTH_NI fh_ni iref vss vss sg13_lv_nmos w=24u l=2u ng=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u

* C_H, 20 units (14.2 pF) each, on vss because this stage's gates follow the
* ground-referenced mixer
XCL_NI_1 fl_ni vss cap_cmim w=21.78u l=21.78u
XCL_NI_2 fl_ni vss cap_cmim w=21.78u l=21.78u
XCL_NI_3 fl_ni vss cap_cmim w=21.78u l=21.78u
XCL_NI_4 fl_ni vss cap_cmim w=21.78u l=21.78u
XCL_NI_5 fl_ni vss cap_cmim w=21.78u l=21.78u
XCL_NI_6 fl_ni vss cap_cmim w=21.78u l=21.78u
XCL_NI_7 fl_ni vss cap_cmim w=21.78u l=21.78u
XCL_NI_8 fl_ni vss cap_cmim w=21.78u l=21.78u
XCL_NI_9 fl_ni vss cap_cmim w=21.78u l=21.78u
XCL_NI_10 fl_ni vss cap_cmim w=21.78u l=21.78u
XCL_NI_11 fl_ni vss cap_cmim w=21.78u l=21.78u
XCL_NI_12 fl_ni vss cap_cmim w=21.78u l=21.78u
XCL_NI_13 fl_ni vss cap_cmim w=21.78u l=21.78u
XCL_NI_14 fl_ni vss cap_cmim w=21.78u l=21.78u
XCL_NI_15 fl_ni vss cap_cmim w=21.78u l=21.78u
XCL_NI_16 fl_ni vss cap_cmim w=21.78u l=21.78u
XCL_NI_17 fl_ni vss cap_cmim w=21.78u l=21.78u
XCL_NI_18 fl_ni vss cap_cmim w=21.78u l=21.78u
XCL_NI_19 fl_ni vss cap_cmim w=21.78u l=21.78u
XCL_NI_20 fl_ni vss cap_cmim w=21.78u l=21.78u
XCL_PI_1 fl_pi vss cap_cmim w=21.78u l=21.78u
XCL_PI_2 fl_pi vss cap_cmim w=21.78u l=21.78u
XCL_PI_3 fl_pi vss cap_cmim w=21.78u l=21.78u
XCL_PI_4 fl_pi vss cap_cmim w=21.78u l=21.78u
XCL_PI_5 fl_pi vss cap_cmim w=21.78u l=21.78u
XCL_PI_6 fl_pi vss cap_cmim w=21.78u l=21.78u
XCL_PI_7 fl_pi vss cap_cmim w=21.78u l=21.78u
XCL_PI_8 fl_pi vss cap_cmim w=21.78u l=21.78u
XCL_PI_9 fl_pi vss cap_cmim w=21.78u l=21.78u
XCL_PI_10 fl_pi vss cap_cmim w=21.78u l=21.78u
XCL_PI_11 fl_pi vss cap_cmim w=21.78u l=21.78u
XCL_PI_12 fl_pi vss cap_cmim w=21.78u l=21.78u
XCL_PI_13 fl_pi vss cap_cmim w=21.78u l=21.78u
XCL_PI_14 fl_pi vss cap_cmim w=21.78u l=21.78u
XCL_PI_15 fl_pi vss cap_cmim w=21.78u l=21.78u
XCL_PI_16 fl_pi vss cap_cmim w=21.78u l=21.78u
XCL_PI_17 fl_pi vss cap_cmim w=21.78u l=21.78u
XCL_PI_18 fl_pi vss cap_cmim w=21.78u l=21.78u
XCL_PI_19 fl_pi vss cap_cmim w=21.78u l=21.78u
XCL_PI_20 fl_pi vss cap_cmim w=21.78u l=21.78u
XCL_NQ_1 fl_nq vss cap_cmim w=21.78u l=21.78u
XCL_NQ_2 fl_nq vss cap_cmim w=21.78u l=21.78u
XCL_NQ_3 fl_nq vss cap_cmim w=21.78u l=21.78u
XCL_NQ_4 fl_nq vss cap_cmim w=21.78u l=21.78u
XCL_NQ_5 fl_nq vss cap_cmim w=21.78u l=21.78u
XCL_NQ_6 fl_nq vss cap_cmim w=21.78u l=21.78u
XCL_NQ_7 fl_nq vss cap_cmim w=21.78u l=21.78u
XCL_NQ_8 fl_nq vss cap_cmim w=21.78u l=21.78u
XCL_NQ_9 fl_nq vss cap_cmim w=21.78u l=21.78u
XCL_NQ_10 fl_nq vss cap_cmim w=21.78u l=21.78u
XCL_NQ_11 fl_nq vss cap_cmim w=21.78u l=21.78u
XCL_NQ_12 fl_nq vss cap_cmim w=21.78u l=21.78u
XCL_NQ_13 fl_nq vss cap_cmim w=21.78u l=21.78u
XCL_NQ_14 fl_nq vss cap_cmim w=21.78u l=21.78u
XCL_NQ_15 fl_nq vss cap_cmim w=21.78u l=21.78u
XCL_NQ_16 fl_nq vss cap_cmim w=21.78u l=21.78u
XCL_NQ_17 fl_nq vss cap_cmim w=21.78u l=21.78u
XCL_NQ_18 fl_nq vss cap_cmim w=21.78u l=21.78u
XCL_NQ_19 fl_nq vss cap_cmim w=21.78u l=21.78u
XCL_NQ_20 fl_nq vss cap_cmim w=21.78u l=21.78u
XCL_PQ_1 fl_pq vss cap_cmim w=21.78u l=21.78u
XCL_PQ_2 fl_pq vss cap_cmim w=21.78u l=21.78u
XCL_PQ_3 fl_pq vss cap_cmim w=21.78u l=21.78u
XCL_PQ_4 fl_pq vss cap_cmim w=21.78u l=21.78u
XCL_PQ_5 fl_pq vss cap_cmim w=21.78u l=21.78u
XCL_PQ_6 fl_pq vss cap_cmim w=21.78u l=21.78u
XCL_PQ_7 fl_pq vss cap_cmim w=21.78u l=21.78u
XCL_PQ_8 fl_pq vss cap_cmim w=21.78u l=21.78u
XCL_PQ_9 fl_pq vss cap_cmim w=21.78u l=21.78u
XCL_PQ_10 fl_pq vss cap_cmim w=21.78u l=21.78u
XCL_PQ_11 fl_pq vss cap_cmim w=21.78u l=21.78u
XCL_PQ_12 fl_pq vss cap_cmim w=21.78u l=21.78u
XCL_PQ_13 fl_pq vss cap_cmim w=21.78u l=21.78u
XCL_PQ_14 fl_pq vss cap_cmim w=21.78u l=21.78u
XCL_PQ_15 fl_pq vss cap_cmim w=21.78u l=21.78u
XCL_PQ_16 fl_pq vss cap_cmim w=21.78u l=21.78u
XCL_PQ_17 fl_pq vss cap_cmim w=21.78u l=21.78u
XCL_PQ_18 fl_pq vss cap_cmim w=21.78u l=21.78u
XCL_PQ_19 fl_pq vss cap_cmim w=21.78u l=21.78u
XCL_PQ_20 fl_pq vss cap_cmim w=21.78u l=21.78u
XCH_NQ_1 fh_nq vss cap_cmim w=21.78u l=21.78u
XCH_NQ_2 fh_nq vss cap_cmim w=21.78u l=21.78u
XCH_NQ_3 fh_nq vss cap_cmim w=21.78u l=21.78u
XCH_NQ_4 fh_nq vss cap_cmim w=21.78u l=21.78u
XCH_NQ_5 fh_nq vss cap_cmim w=21.78u l=21.78u
XCH_NQ_6 fh_nq vss cap_cmim w=21.78u l=21.78u
XCH_NQ_7 fh_nq vss cap_cmim w=21.78u l=21.78u
XCH_NQ_8 fh_nq vss cap_cmim w=21.78u l=21.78u
XCH_NQ_9 fh_nq vss cap_cmim w=21.78u l=21.78u
XCH_NQ_10 fh_nq vss cap_cmim w=21.78u l=21.78u
XCH_NQ_11 fh_nq vss cap_cmim w=21.78u l=21.78u
XCH_NQ_12 fh_nq vss cap_cmim w=21.78u l=21.78u
XCH_NQ_13 fh_nq vss cap_cmim w=21.78u l=21.78u
XCH_NQ_14 fh_nq vss cap_cmim w=21.78u l=21.78u
XCH_NQ_15 fh_nq vss cap_cmim w=21.78u l=21.78u
XCH_NQ_16 fh_nq vss cap_cmim w=21.78u l=21.78u
XCH_NQ_17 fh_nq vss cap_cmim w=21.78u l=21.78u
XCH_NQ_18 fh_nq vss cap_cmim w=21.78u l=21.78u
XCH_NQ_19 fh_nq vss cap_cmim w=21.78u l=21.78u
XCH_NQ_20 fh_nq vss cap_cmim w=21.78u l=21.78u
XCH_PQ_1 fh_pq vss cap_cmim w=21.78u l=21.78u
XCH_PQ_2 fh_pq vss cap_cmim w=21.78u l=21.78u
XCH_PQ_3 fh_pq vss cap_cmim w=21.78u l=21.78u
XCH_PQ_4 fh_pq vss cap_cmim w=21.78u l=21.78u
XCH_PQ_5 fh_pq vss cap_cmim w=21.78u l=21.78u
XCH_PQ_6 fh_pq vss cap_cmim w=21.78u l=21.78u
XCH_PQ_7 fh_pq vss cap_cmim w=21.78u l=21.78u
XCH_PQ_8 fh_pq vss cap_cmim w=21.78u l=21.78u
XCH_PQ_9 fh_pq vss cap_cmim w=21.78u l=21.78u
XCH_PQ_10 fh_pq vss cap_cmim w=21.78u l=21.78u
XCH_PQ_11 fh_pq vss cap_cmim w=21.78u l=21.78u
XCH_PQ_12 fh_pq vss cap_cmim w=21.78u l=21.78u
XCH_PQ_13 fh_pq vss cap_cmim w=21.78u l=21.78u
XCH_PQ_14 fh_pq vss cap_cmim w=21.78u l=21.78u
XCH_PQ_15 fh_pq vss cap_cmim w=21.78u l=21.78u
XCH_PQ_16 fh_pq vss cap_cmim w=21.78u l=21.78u
XCH_PQ_17 fh_pq vss cap_cmim w=21.78u l=21.78u
XCH_PQ_18 fh_pq vss cap_cmim w=21.78u l=21.78u
XCH_PQ_19 fh_pq vss cap_cmim w=21.78u l=21.78u
XCH_PQ_20 fh_pq vss cap_cmim w=21.78u l=21.78u
XCH_PI_1 fh_pi vss cap_cmim w=21.78u l=21.78u
XCH_PI_2 fh_pi vss cap_cmim w=21.78u l=21.78u
XCH_PI_3 fh_pi vss cap_cmim w=21.78u l=21.78u
XCH_PI_4 fh_pi vss cap_cmim w=21.78u l=21.78u
XCH_PI_5 fh_pi vss cap_cmim w=21.78u l=21.78u
XCH_PI_6 fh_pi vss cap_cmim w=21.78u l=21.78u
XCH_PI_7 fh_pi vss cap_cmim w=21.78u l=21.78u
XCH_PI_8 fh_pi vss cap_cmim w=21.78u l=21.78u
XCH_PI_9 fh_pi vss cap_cmim w=21.78u l=21.78u
XCH_PI_10 fh_pi vss cap_cmim w=21.78u l=21.78u
XCH_PI_11 fh_pi vss cap_cmim w=21.78u l=21.78u
XCH_PI_12 fh_pi vss cap_cmim w=21.78u l=21.78u
XCH_PI_13 fh_pi vss cap_cmim w=21.78u l=21.78u
XCH_PI_14 fh_pi vss cap_cmim w=21.78u l=21.78u
XCH_PI_15 fh_pi vss cap_cmim w=21.78u l=21.78u
XCH_PI_16 fh_pi vss cap_cmim w=21.78u l=21.78u
XCH_PI_17 fh_pi vss cap_cmim w=21.78u l=21.78u
XCH_PI_18 fh_pi vss cap_cmim w=21.78u l=21.78u
XCH_PI_19 fh_pi vss cap_cmim w=21.78u l=21.78u
XCH_PI_20 fh_pi vss cap_cmim w=21.78u l=21.78u
XCH_NI_1 fh_ni vss cap_cmim w=21.78u l=21.78u
XCH_NI_2 fh_ni vss cap_cmim w=21.78u l=21.78u
XCH_NI_3 fh_ni vss cap_cmim w=21.78u l=21.78u
XCH_NI_4 fh_ni vss cap_cmim w=21.78u l=21.78u
XCH_NI_5 fh_ni vss cap_cmim w=21.78u l=21.78u
XCH_NI_6 fh_ni vss cap_cmim w=21.78u l=21.78u
XCH_NI_7 fh_ni vss cap_cmim w=21.78u l=21.78u
XCH_NI_8 fh_ni vss cap_cmim w=21.78u l=21.78u
XCH_NI_9 fh_ni vss cap_cmim w=21.78u l=21.78u
XCH_NI_10 fh_ni vss cap_cmim w=21.78u l=21.78u
XCH_NI_11 fh_ni vss cap_cmim w=21.78u l=21.78u
XCH_NI_12 fh_ni vss cap_cmim w=21.78u l=21.78u
XCH_NI_13 fh_ni vss cap_cmim w=21.78u l=21.78u
XCH_NI_14 fh_ni vss cap_cmim w=21.78u l=21.78u
XCH_NI_15 fh_ni vss cap_cmim w=21.78u l=21.78u
XCH_NI_16 fh_ni vss cap_cmim w=21.78u l=21.78u
XCH_NI_17 fh_ni vss cap_cmim w=21.78u l=21.78u
XCH_NI_18 fh_ni vss cap_cmim w=21.78u l=21.78u
XCH_NI_19 fh_ni vss cap_cmim w=21.78u l=21.78u
XCH_NI_20 fh_ni vss cap_cmim w=21.78u l=21.78u

* diode loads, 1.33 units each, set gmL for A = 0.76 at tt
* Two 10 um fingers: wide at low current, so that V_SG leaves the pairs their V_DS when
* hot at 1.14 V, and A low enough that the followers' drain conductance, which the
* output sees only above the pole, keeps each stage within 0.5 dB from 1 to 30 MHz.
XMD_PI op_i op_i vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2 ad=3.4p as=6.8p pd=10.68u ps=21.36u
XMD_NI on_i on_i vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2 ad=3.4p as=6.8p pd=10.68u ps=21.36u
XMD_PQ op_q op_q vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2 ad=3.4p as=6.8p pd=10.68u ps=21.36u
XMD_NQ on_q on_q vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2 ad=3.4p as=6.8p pd=10.68u ps=21.36u

* bleeders, 1.67 units each: five 8 um fingers against the reference's three, so
* that the diode keeps the 1.33 units that set A
XMB_PI op_i bg vdd vdd sg13_lv_pmos w=40u l=1u ng=5 ad=8.16p as=10.88p pd=22.04u ps=33.4u
XMB_NI on_i bg vdd vdd sg13_lv_pmos w=40u l=1u ng=5 ad=8.16p as=10.88p pd=22.04u ps=33.4u
XMB_PQ op_q bg vdd vdd sg13_lv_pmos w=40u l=1u ng=5 ad=8.16p as=10.88p pd=22.04u ps=33.4u
XMB_NQ on_q bg vdd vdd sg13_lv_pmos w=40u l=1u ng=5 ad=8.16p as=10.88p pd=22.04u ps=33.4u
XMBR bg bg vdd vdd sg13_lv_pmos w=24u l=1u ng=3 ad=5.44p as=5.44p pd=17.36u ps=17.36u

* reference feed, the 13th tail unit
* Its drain is held where the tails' drains sit by a follower copy with its gate on vcm,
* so that it mirrors the tail current exactly. Without the copy it sat 0.3 V higher and
* took 1.05 to 1.22 units, which moved the diode's share and A by 1.1 dB.
XMBC_1 bg vcm bf vss sg13_lv_nmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMBC_2 bg vcm bf vss sg13_lv_nmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMTB bf iref vss vss sg13_lv_nmos w=24u l=2u ng=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u
.ends pps_stage_5m
