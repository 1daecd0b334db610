* pps_stage: one polyphase stage, pole set by C_H (chw x chl), C_H on vss when chvss=1
.subckt pps_stage ip_i in_i ip_q in_q op_i on_i op_q on_q iref vcm vdd vss
+ chvss=0 chw=70u chl=70u

* input coupling, 3.0 pF into 229 kOhm (corner 230 kHz)
* Bottom plates go on the driven pins, so that their substrate parasitic loads
* the previous stage and not the gate.
XCC_PI gp_i ip_i cap_cmim w=44.7u l=44.7u
XCC_NI gn_i in_i cap_cmim w=44.7u l=44.7u
XCC_PQ gp_q ip_q cap_cmim w=44.7u l=44.7u
XCC_NQ gn_q in_q cap_cmim w=44.7u l=44.7u
* 660 um2 each, for 0.2% match against supply ripple
XRC_PI gp_i vcm vss rhigh w=2u l=330u
XRC_NI gn_i vcm vss rhigh w=2u l=330u
XRC_PQ gp_q vcm vss rhigh w=2u l=330u
XRC_NQ gn_q vcm vss rhigh w=2u l=330u

* tail gate line, takes iref
XMTR iref iref vss vss sg13_lv_nmos w=24u l=2u ng=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u

* common-source pairs
* Every signal device is two 3 um halves, as in the drawn 16 MHz stage, whose array
* needs them for a common centroid. All stages and the vcm copies keep the same V_GS.
* The two-unit tails are drawn as two 24 um fingers. A single 48 um finger
* carries 25% more current than two units in the kit's model, which unbalances LP against HP.
XMA_PI_1 op_i gp_i sp_i vss sg13_lv_nmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMA_PI_2 op_i gp_i sp_i vss sg13_lv_nmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMA_NI_1 on_i gn_i sp_i vss sg13_lv_nmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMA_NI_2 on_i gn_i sp_i vss sg13_lv_nmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMA_PQ_1 op_q gp_q sp_q vss sg13_lv_nmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMA_PQ_2 op_q gp_q sp_q vss sg13_lv_nmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMA_NQ_1 on_q gn_q sp_q vss sg13_lv_nmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMA_NQ_2 on_q gn_q sp_q vss sg13_lv_nmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMT_I sp_i iref vss vss sg13_lv_nmos w=48u l=2u ng=2 ad=9.12p as=16.32p pd=48.76u ps=97.36u
XMT_Q sp_q iref vss vss sg13_lv_nmos w=48u l=2u ng=2 ad=9.12p as=16.32p pd=48.76u ps=97.36u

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

* C_H, returned to the rail the follower gates follow
* signoff hoists .if cards out of order, so the rail is chosen by area instead.
* The unused side keeps a 2 um square because a zero-area cap_cmim gives an
* infinite mismatch scale.
XCL_NIS fl_ni vss cap_cmim w={chvss*chw+(1-chvss)*2u} l={chvss*chl+(1-chvss)*2u}
XCL_PIS fl_pi vss cap_cmim w={chvss*chw+(1-chvss)*2u} l={chvss*chl+(1-chvss)*2u}
XCL_NQS fl_nq vss cap_cmim w={chvss*chw+(1-chvss)*2u} l={chvss*chl+(1-chvss)*2u}
XCL_PQS fl_pq vss cap_cmim w={chvss*chw+(1-chvss)*2u} l={chvss*chl+(1-chvss)*2u}
XCH_NQS fh_nq vss cap_cmim w={chvss*chw+(1-chvss)*2u} l={chvss*chl+(1-chvss)*2u}
XCH_PQS fh_pq vss cap_cmim w={chvss*chw+(1-chvss)*2u} l={chvss*chl+(1-chvss)*2u}
XCH_PIS fh_pi vss cap_cmim w={chvss*chw+(1-chvss)*2u} l={chvss*chl+(1-chvss)*2u}
XCH_NIS fh_ni vss cap_cmim w={chvss*chw+(1-chvss)*2u} l={chvss*chl+(1-chvss)*2u}
XCL_NID fl_ni vdd cap_cmim w={(1-chvss)*chw+chvss*2u} l={(1-chvss)*chl+chvss*2u}
XCL_PID fl_pi vdd cap_cmim w={(1-chvss)*chw+chvss*2u} l={(1-chvss)*chl+chvss*2u}
XCL_NQD fl_nq vdd cap_cmim w={(1-chvss)*chw+chvss*2u} l={(1-chvss)*chl+chvss*2u}
XCL_PQD fl_pq vdd cap_cmim w={(1-chvss)*chw+chvss*2u} l={(1-chvss)*chl+chvss*2u}
XCH_NQD fh_nq vdd cap_cmim w={(1-chvss)*chw+chvss*2u} l={(1-chvss)*chl+chvss*2u}
XCH_PQD fh_pq vdd cap_cmim w={(1-chvss)*chw+chvss*2u} l={(1-chvss)*chl+chvss*2u}
XCH_PID fh_pi vdd cap_cmim w={(1-chvss)*chw+chvss*2u} l={(1-chvss)*chl+chvss*2u}
XCH_NID fh_ni vdd cap_cmim w={(1-chvss)*chw+chvss*2u} l={(1-chvss)*chl+chvss*2u}

* diode loads, 1.5 units each, set gmL for A = 0.81
* Wide at low current, so that V_SG leaves the pairs their V_DS when hot at 1.14 V.
XMD_PI op_i op_i vdd vdd sg13_lv_pmos w=16u l=0.5u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
XMD_NI on_i on_i vdd vdd sg13_lv_pmos w=16u l=0.5u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
XMD_PQ op_q op_q vdd vdd sg13_lv_pmos w=16u l=0.5u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
XMD_NQ on_q on_q vdd vdd sg13_lv_pmos w=16u l=0.5u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u

* bleeders, 1.5 units each: three 4 um fingers against the reference's two,
* which is fed by the 13th tail unit
XMB_PI op_i bg vdd vdd sg13_lv_pmos w=12u l=1u ng=3 ad=2.72p as=4.08p pd=9.36u ps=16.72u
XMB_NI on_i bg vdd vdd sg13_lv_pmos w=12u l=1u ng=3 ad=2.72p as=4.08p pd=9.36u ps=16.72u
XMB_PQ op_q bg vdd vdd sg13_lv_pmos w=12u l=1u ng=3 ad=2.72p as=4.08p pd=9.36u ps=16.72u
XMB_NQ on_q bg vdd vdd sg13_lv_pmos w=12u l=1u ng=3 ad=2.72p as=4.08p pd=9.36u ps=16.72u
XMBR bg bg vdd vdd sg13_lv_pmos w=8u l=1u ng=2 ad=1.36p as=2.72p pd=4.68u ps=9.36u
XMTB bg iref vss vss sg13_lv_nmos w=24u l=2u ng=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u

* wire estimates
XCW_OPI op_i vss cparasitic c=20f
XCW_ONI on_i vss cparasitic c=20f
XCW_OPQ op_q vss cparasitic c=20f
XCW_ONQ on_q vss cparasitic c=20f
XCW_GPI gp_i vss cparasitic c=10f
XCW_GNI gn_i vss cparasitic c=10f
XCW_GPQ gp_q vss cparasitic c=10f
XCW_GNQ gn_q vss cparasitic c=10f
XCW_SPI sp_i vss cparasitic c=5f
XCW_SPQ sp_q vss cparasitic c=5f
XCW_LNI fl_ni vss cparasitic c=5f
XCW_LPI fl_pi vss cparasitic c=5f
XCW_LNQ fl_nq vss cparasitic c=5f
XCW_LPQ fl_pq vss cparasitic c=5f
XCW_HNQ fh_nq vss cparasitic c=5f
XCW_HPQ fh_pq vss cparasitic c=5f
XCW_HPI fh_pi vss cparasitic c=5f
XCW_HNI fh_ni vss cparasitic c=5f
XCW_REF iref vss cparasitic c=10f
XCW_BG bg vss cparasitic c=5f
.ends pps_stage
