* pawphase stage bench: LP, HP, pole and headroom of each stage, the test replica's headroom, and a quadrature check

.options method=gear reltol=1e-4 rshunt=1e12
* rshunt: with eight extracted stages and three bias copies the operating point sat in
* gmin stepping for up to 30 minutes at some corners (slow_cold at 1.2 V). One TOhm from
* every node to ground lets it converge directly and moves no figure (flat_max_db 0.4045
* either way there).

VDDL vddl 0 {vdd}
VDDB vddb 0 {vdd}

* mode pin, as the core's
.param narrow=0
Enarrow narrow_reg 0 vddb 0 {narrow}
Rnarrow narrow_reg narrow 1k

* bias: XB1 feeds the stages under test and the test mux, XB2 their loads, XB3 the quadrature pair
XB1 vddb 0 r1 r2 r3 r4 u15 itest u17 vcm pc narrow pps_bias
XB2 vddb 0 rl1 rl2 rl3 rl4 u25 u26 u27 vcm2 pc2 narrow pps_bias
XB3 vddb 0 rd ri rld rli u35 u36 u37 vcm3 pc3 narrow pps_bias
* unused legs end in tail units, vcm2 and vcm3 are left to their own stacks
XMU15 u15 u15 0 0 sg13_lv_nmos w=24u l=2u ng=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u
XMU17 u17 u17 0 0 sg13_lv_nmos w=24u l=2u ng=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u
XMU25 u25 u25 0 0 sg13_lv_nmos w=24u l=2u ng=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u
XMU26 u26 u26 0 0 sg13_lv_nmos w=24u l=2u ng=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u
XMU27 u27 u27 0 0 sg13_lv_nmos w=24u l=2u ng=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u
XMU35 u35 u35 0 0 sg13_lv_nmos w=24u l=2u ng=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u
XMU36 u36 u36 0 0 sg13_lv_nmos w=24u l=2u ng=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u
XMU37 u37 u37 0 0 sg13_lv_nmos w=24u l=2u ng=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u

* sources: I differential, Q quiet at the same DC
VSIP sip 0 dc 0.6 ac 0.5
VSIN sin 0 dc 0.6 ac 0.5 180
VSQ sq 0 dc 0.6

* stage 1
VDD1 vdd1 0 {vdd}
RS1PI sip a1pi 1k
RS1NI sin a1ni 1k
RS1PQ sq a1pq 1k
RS1NQ sq a1nq 1k
XS1 a1pi a1ni a1pq a1nq b1pi b1ni b1pq b1nq r1 vcm vdd1 0 pps_stage_5m
XL1 b1pi b1ni b1pq b1nq c1pi c1ni c1pq c1nq rl1 vcm vddl 0 pps_stage_8m5

* test mux on stage 1 as the core connects it, replica selected, pin forced to 0.3 V
VDDM vddm 0 {vdd}
VENH enh 0 {vdd}
RENIB enh en_ib 1k
RENCM en_cm 0 1k
RENVG en_vg 0 1k
* stand-in for the sum's outputs
RCMP vddl ocm 10k
RCMN ocm 0 10k
* tester
VPIN pin_force 0 0.3
RPIN pin_force pin 100
XMUX pin en_ib en_cm en_vg b1pi b1ni b1pq b1nq ocm ocm itest pc vcm vddm 0 pps_testmux

* stage 2
VDD2 vdd2 0 {vdd}
RS2PI sip a2pi 1k
RS2NI sin a2ni 1k
RS2PQ sq a2pq 1k
RS2NQ sq a2nq 1k
XS2 a2pi a2ni a2pq a2nq b2pi b2ni b2pq b2nq r2 vcm vdd2 0 pps_stage_8m5
XL2 b2pi b2ni b2pq b2nq c2pi c2ni c2pq c2nq rl2 vcm vddl 0 pps_stage_16m

* stage 3
VDD3 vdd3 0 {vdd}
RS3PI sip a3pi 1k
RS3NI sin a3ni 1k
RS3PQ sq a3pq 1k
RS3NQ sq a3nq 1k
XS3 a3pi a3ni a3pq a3nq b3pi b3ni b3pq b3nq r3 vcm vdd3 0 pps_stage_16m
XL3 b3pi b3ni b3pq b3nq c3pi c3ni c3pq c3nq rl3 vcm vddl 0 pps_stage_30m

* stage 4
VDD4 vdd4 0 {vdd}
RS4PI sip a4pi 1k
RS4NI sin a4ni 1k
RS4PQ sq a4pq 1k
RS4NQ sq a4nq 1k
XS4 a4pi a4ni a4pq a4nq b4pi b4ni b4pq b4nq r4 vcm vdd4 0 pps_stage_30m
XL4 b4pi b4ni b4pq b4nq c4pi c4ni c4pq c4nq rl4 vcm vddl 0 pps_stage_30m

* quadrature check on the 16 MHz stage, desired (Q leads I) and image sequence
VQDP qdp 0 dc 0.6 ac 0.5 90
VQDN qdn 0 dc 0.6 ac 0.5 -90
VQIP qip 0 dc 0.6 ac 0.5 -90
VQIN qin 0 dc 0.6 ac 0.5 90
RSDPI sip adpi 1k
RSDNI sin adni 1k
RSDPQ qdp adpq 1k
RSDNQ qdn adnq 1k
XSD adpi adni adpq adnq bdpi bdni bdpq bdnq rd vcm vddl 0 pps_stage_16m
XLD bdpi bdni bdpq bdnq cdpi cdni cdpq cdnq rld vcm vddl 0 pps_stage_30m
RSIPI sip aipi 1k
RSINI sin aini 1k
RSIPQ qip aipq 1k
RSINQ qin ainq 1k
XSI aipi aini aipq ainq bipi bini bipq binq ri vcm vddl 0 pps_stage_16m
XLI bipi bini bipq binq cipi cini cipq cinq rli vcm vddl 0 pps_stage_30m

* device copies of one stage, for its headroom
* The stages are drawn, and their extracted devices are renumbered, so V_DS is read
* from the stage's nets and V_DSsat from a bench-level copy of each kind of device.
* Every terminal of a copy is driven from the stage's own net through a unity
* buffer, so the copy sits at the same bias without loading the stage. The copies are
* one half of XMA_PI, XMH_PI and XML_NI, one unit of XMT_I, XMTH_PI, XMTL_NI and XMTB,
* and one half of XMBC.
.subckt stage_copies iref vcm op_i op_q gp_i gn_i sp_i fh_pi fl_ni bg bf
Eiref c_iref 0 iref 0 1
Evcm c_vcm 0 vcm 0 1
Eop_i c_op_i 0 op_i 0 1
Eop_q c_op_q 0 op_q 0 1
Egp_i c_gp_i 0 gp_i 0 1
Egn_i c_gn_i 0 gn_i 0 1
Esp_i c_sp_i 0 sp_i 0 1
Efh_pi c_fh_pi 0 fh_pi 0 1
Efl_ni c_fl_ni 0 fl_ni 0 1
Ebg c_bg 0 bg 0 1
Ebf c_bf 0 bf 0 1
XPAIR c_op_i c_gp_i c_sp_i 0 sg13_lv_nmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XHP c_op_q c_gp_i c_fh_pi 0 sg13_lv_nmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XLP c_op_i c_gn_i c_fl_ni 0 sg13_lv_nmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XREF c_bg c_vcm c_bf 0 sg13_lv_nmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XPAIR_TAIL c_sp_i c_iref 0 0 sg13_lv_nmos w=24u l=2u ng=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u
XHP_TAIL c_fh_pi c_iref 0 0 sg13_lv_nmos w=24u l=2u ng=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u
XLP_TAIL c_fl_ni c_iref 0 0 sg13_lv_nmos w=24u l=2u ng=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u
XREF_TAIL c_bf c_iref 0 0 sg13_lv_nmos w=24u l=2u ng=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u
.ends stage_copies

XC1 r1 vcm b1pi b1pq xs1.gp_i xs1.gn_i xs1.sp_i xs1.fh_pi xs1.fl_ni xs1.bg xs1.bf stage_copies
XC2 r2 vcm b2pi b2pq xs2.gp_i xs2.gn_i xs2.sp_i xs2.fh_pi xs2.fl_ni xs2.bg xs2.bf stage_copies
XC3 r3 vcm b3pi b3pq xs3.gp_i xs3.gn_i xs3.sp_i xs3.fh_pi xs3.fl_ni xs3.bg xs3.bf stage_copies
XC4 r4 vcm b4pi b4pq xs4.gp_i xs4.gn_i xs4.sp_i xs4.fh_pi xs4.fl_ni xs4.bg xs4.bf stage_copies

.control
set num_threads=1
op
let vcm_dc = v(vcm)
let iref_ua = abs(@n.xb1.xl1c.nsg13_lv_pmos[ids])*1e6
echo "vcm_dc = $&vcm_dc"
echo "iref_ua = $&iref_ua"

* headroom of each stage, V_DS from its nets over V_DSsat of the copies
let s1_out_dc = v(b1pi)
let s1_pair_margin = v(b1pi) - v(xs1.sp_i) - @n.xc1.xpair.nsg13_lv_nmos[vdss]
let s1_follower_margin = v(b1pq) - v(xs1.fh_pi) - @n.xc1.xhp.nsg13_lv_nmos[vdss]
let s1_lp_follower_margin = v(b1pi) - v(xs1.fl_ni) - @n.xc1.xlp.nsg13_lv_nmos[vdss]
let s1_ref_copy_margin = v(xs1.bg) - v(xs1.bf) - @n.xc1.xref.nsg13_lv_nmos[vdss]
let s1_pair_tail_margin = v(xs1.sp_i) - @n.xc1.xpair_tail.nsg13_lv_nmos[vdss]
let s1_follower_tail_margin = v(xs1.fh_pi) - @n.xc1.xhp_tail.nsg13_lv_nmos[vdss]
let s1_lp_follower_tail_margin = v(xs1.fl_ni) - @n.xc1.xlp_tail.nsg13_lv_nmos[vdss]
let s1_ref_tail_margin = v(xs1.bf) - @n.xc1.xref_tail.nsg13_lv_nmos[vdss]
let s1_idd_ma = -i(vdd1)*1e3
let gf1 = @n.xc1.xhp.nsg13_lv_nmos[gm]
let gt1 = @n.xc1.xhp_tail.nsg13_lv_nmos[gds]
let gg1 = gf1 + @n.xc1.xhp.nsg13_lv_nmos[gmb] + @n.xc1.xhp.nsg13_lv_nmos[gds] + gt1
let s1_g_over_gm = gg1/gf1
let s1_floor_op_pct = 100*gt1/gg1
let s2_out_dc = v(b2pi)
let s2_pair_margin = v(b2pi) - v(xs2.sp_i) - @n.xc2.xpair.nsg13_lv_nmos[vdss]
let s2_follower_margin = v(b2pq) - v(xs2.fh_pi) - @n.xc2.xhp.nsg13_lv_nmos[vdss]
let s2_lp_follower_margin = v(b2pi) - v(xs2.fl_ni) - @n.xc2.xlp.nsg13_lv_nmos[vdss]
let s2_ref_copy_margin = v(xs2.bg) - v(xs2.bf) - @n.xc2.xref.nsg13_lv_nmos[vdss]
let s2_pair_tail_margin = v(xs2.sp_i) - @n.xc2.xpair_tail.nsg13_lv_nmos[vdss]
let s2_follower_tail_margin = v(xs2.fh_pi) - @n.xc2.xhp_tail.nsg13_lv_nmos[vdss]
let s2_lp_follower_tail_margin = v(xs2.fl_ni) - @n.xc2.xlp_tail.nsg13_lv_nmos[vdss]
let s2_ref_tail_margin = v(xs2.bf) - @n.xc2.xref_tail.nsg13_lv_nmos[vdss]
let s2_idd_ma = -i(vdd2)*1e3
let gf2 = @n.xc2.xhp.nsg13_lv_nmos[gm]
let gt2 = @n.xc2.xhp_tail.nsg13_lv_nmos[gds]
let gg2 = gf2 + @n.xc2.xhp.nsg13_lv_nmos[gmb] + @n.xc2.xhp.nsg13_lv_nmos[gds] + gt2
let s2_g_over_gm = gg2/gf2
let s2_floor_op_pct = 100*gt2/gg2
let s3_out_dc = v(b3pi)
let s3_pair_margin = v(b3pi) - v(xs3.sp_i) - @n.xc3.xpair.nsg13_lv_nmos[vdss]
let s3_follower_margin = v(b3pq) - v(xs3.fh_pi) - @n.xc3.xhp.nsg13_lv_nmos[vdss]
let s3_lp_follower_margin = v(b3pi) - v(xs3.fl_ni) - @n.xc3.xlp.nsg13_lv_nmos[vdss]
let s3_ref_copy_margin = v(xs3.bg) - v(xs3.bf) - @n.xc3.xref.nsg13_lv_nmos[vdss]
let s3_pair_tail_margin = v(xs3.sp_i) - @n.xc3.xpair_tail.nsg13_lv_nmos[vdss]
let s3_follower_tail_margin = v(xs3.fh_pi) - @n.xc3.xhp_tail.nsg13_lv_nmos[vdss]
let s3_lp_follower_tail_margin = v(xs3.fl_ni) - @n.xc3.xlp_tail.nsg13_lv_nmos[vdss]
let s3_ref_tail_margin = v(xs3.bf) - @n.xc3.xref_tail.nsg13_lv_nmos[vdss]
let s3_idd_ma = -i(vdd3)*1e3
let gf3 = @n.xc3.xhp.nsg13_lv_nmos[gm]
let gt3 = @n.xc3.xhp_tail.nsg13_lv_nmos[gds]
let gg3 = gf3 + @n.xc3.xhp.nsg13_lv_nmos[gmb] + @n.xc3.xhp.nsg13_lv_nmos[gds] + gt3
let s3_g_over_gm = gg3/gf3
let s3_floor_op_pct = 100*gt3/gg3
let s4_out_dc = v(b4pi)
let s4_pair_margin = v(b4pi) - v(xs4.sp_i) - @n.xc4.xpair.nsg13_lv_nmos[vdss]
let s4_follower_margin = v(b4pq) - v(xs4.fh_pi) - @n.xc4.xhp.nsg13_lv_nmos[vdss]
let s4_lp_follower_margin = v(b4pi) - v(xs4.fl_ni) - @n.xc4.xlp.nsg13_lv_nmos[vdss]
let s4_ref_copy_margin = v(xs4.bg) - v(xs4.bf) - @n.xc4.xref.nsg13_lv_nmos[vdss]
let s4_pair_tail_margin = v(xs4.sp_i) - @n.xc4.xpair_tail.nsg13_lv_nmos[vdss]
let s4_follower_tail_margin = v(xs4.fh_pi) - @n.xc4.xhp_tail.nsg13_lv_nmos[vdss]
let s4_lp_follower_tail_margin = v(xs4.fl_ni) - @n.xc4.xlp_tail.nsg13_lv_nmos[vdss]
let s4_ref_tail_margin = v(xs4.bf) - @n.xc4.xref_tail.nsg13_lv_nmos[vdss]
let s4_idd_ma = -i(vdd4)*1e3
let gf4 = @n.xc4.xhp.nsg13_lv_nmos[gm]
let gt4 = @n.xc4.xhp_tail.nsg13_lv_nmos[gds]
let gg4 = gf4 + @n.xc4.xhp.nsg13_lv_nmos[gmb] + @n.xc4.xhp.nsg13_lv_nmos[gds] + gt4
let s4_g_over_gm = gg4/gf4
let s4_floor_op_pct = 100*gt4/gg4
echo "s1_out_dc = $&s1_out_dc"
echo "s1_pair_margin = $&s1_pair_margin"
echo "s1_follower_margin = $&s1_follower_margin"
echo "s1_lp_follower_margin = $&s1_lp_follower_margin"
echo "s1_ref_copy_margin = $&s1_ref_copy_margin"
echo "s1_pair_tail_margin = $&s1_pair_tail_margin"
echo "s1_follower_tail_margin = $&s1_follower_tail_margin"
echo "s1_lp_follower_tail_margin = $&s1_lp_follower_tail_margin"
echo "s1_ref_tail_margin = $&s1_ref_tail_margin"
echo "s1_idd_ma = $&s1_idd_ma"
echo "s1_g_over_gm = $&s1_g_over_gm"
echo "s1_floor_op_pct = $&s1_floor_op_pct"
echo "s2_out_dc = $&s2_out_dc"
echo "s2_pair_margin = $&s2_pair_margin"
echo "s2_follower_margin = $&s2_follower_margin"
echo "s2_lp_follower_margin = $&s2_lp_follower_margin"
echo "s2_ref_copy_margin = $&s2_ref_copy_margin"
echo "s2_pair_tail_margin = $&s2_pair_tail_margin"
echo "s2_follower_tail_margin = $&s2_follower_tail_margin"
echo "s2_lp_follower_tail_margin = $&s2_lp_follower_tail_margin"
echo "s2_ref_tail_margin = $&s2_ref_tail_margin"
echo "s2_idd_ma = $&s2_idd_ma"
echo "s2_g_over_gm = $&s2_g_over_gm"
echo "s2_floor_op_pct = $&s2_floor_op_pct"
echo "s3_out_dc = $&s3_out_dc"
echo "s3_pair_margin = $&s3_pair_margin"
echo "s3_follower_margin = $&s3_follower_margin"
echo "s3_lp_follower_margin = $&s3_lp_follower_margin"
echo "s3_ref_copy_margin = $&s3_ref_copy_margin"
echo "s3_pair_tail_margin = $&s3_pair_tail_margin"
echo "s3_follower_tail_margin = $&s3_follower_tail_margin"
echo "s3_lp_follower_tail_margin = $&s3_lp_follower_tail_margin"
echo "s3_ref_tail_margin = $&s3_ref_tail_margin"
echo "s3_idd_ma = $&s3_idd_ma"
echo "s3_g_over_gm = $&s3_g_over_gm"
echo "s3_floor_op_pct = $&s3_floor_op_pct"
echo "s4_out_dc = $&s4_out_dc"
echo "s4_pair_margin = $&s4_pair_margin"
echo "s4_follower_margin = $&s4_follower_margin"
echo "s4_lp_follower_margin = $&s4_lp_follower_margin"
echo "s4_ref_copy_margin = $&s4_ref_copy_margin"
echo "s4_pair_tail_margin = $&s4_pair_tail_margin"
echo "s4_follower_tail_margin = $&s4_follower_tail_margin"
echo "s4_lp_follower_tail_margin = $&s4_lp_follower_tail_margin"
echo "s4_ref_tail_margin = $&s4_ref_tail_margin"
echo "s4_idd_ma = $&s4_idd_ma"
echo "s4_g_over_gm = $&s4_g_over_gm"
echo "s4_floor_op_pct = $&s4_floor_op_pct"

* replica stack: the replica tail against the tails, the follower copy and the
* return mirror against the signal devices
let replica_tail_margin = @n.xmux.xtr.nsg13_lv_nmos[vds] - @n.xmux.xtr.nsg13_lv_nmos[vdss]
let replica_copy_margin = @n.xmux.xcc_1.nsg13_lv_nmos[vds] - @n.xmux.xcc_1.nsg13_lv_nmos[vdss]
let mirror_in_margin = abs(@n.xmux.xpm.nsg13_lv_pmos[vds]) - abs(@n.xmux.xpm.nsg13_lv_pmos[vdss])
let mirror_in_cascode_margin = abs(@n.xmux.xpmca.nsg13_lv_pmos[vds]) - abs(@n.xmux.xpmca.nsg13_lv_pmos[vdss])
let mirror_out_margin = abs(@n.xmux.xpo.nsg13_lv_pmos[vds]) - abs(@n.xmux.xpo.nsg13_lv_pmos[vdss])
let mirror_out_cascode_margin = abs(@n.xmux.xpoca.nsg13_lv_pmos[vds]) - abs(@n.xmux.xpoca.nsg13_lv_pmos[vdss])
let replica_drain_offset_mv = 1e3*(v(xmux.rt) - v(xs2.fh_pi))
let replica_pin_ua = i(vpin)*1e6
let replica_error_pct = 100*(i(vpin)/@n.xc2.xhp_tail.nsg13_lv_nmos[ids] - 1)
echo "replica_tail_margin = $&replica_tail_margin"
echo "replica_copy_margin = $&replica_copy_margin"
echo "mirror_in_margin = $&mirror_in_margin"
echo "mirror_in_cascode_margin = $&mirror_in_cascode_margin"
echo "mirror_out_margin = $&mirror_out_margin"
echo "mirror_out_cascode_margin = $&mirror_out_cascode_margin"
echo "replica_drain_offset_mv = $&replica_drain_offset_mv"
echo "replica_pin_ua = $&replica_pin_ua"
echo "replica_error_pct = $&replica_error_pct"

* smallest margins
let tail_margin_min_v = replica_tail_margin
let device_margin_min_v = replica_copy_margin
if s1_pair_tail_margin < tail_margin_min_v
  let tail_margin_min_v = s1_pair_tail_margin
end
if s1_follower_tail_margin < tail_margin_min_v
  let tail_margin_min_v = s1_follower_tail_margin
end
if s1_lp_follower_tail_margin < tail_margin_min_v
  let tail_margin_min_v = s1_lp_follower_tail_margin
end
if s1_ref_tail_margin < tail_margin_min_v
  let tail_margin_min_v = s1_ref_tail_margin
end
if s1_pair_margin < device_margin_min_v
  let device_margin_min_v = s1_pair_margin
end
if s1_follower_margin < device_margin_min_v
  let device_margin_min_v = s1_follower_margin
end
if s1_lp_follower_margin < device_margin_min_v
  let device_margin_min_v = s1_lp_follower_margin
end
if s1_ref_copy_margin < device_margin_min_v
  let device_margin_min_v = s1_ref_copy_margin
end
if s2_pair_tail_margin < tail_margin_min_v
  let tail_margin_min_v = s2_pair_tail_margin
end
if s2_follower_tail_margin < tail_margin_min_v
  let tail_margin_min_v = s2_follower_tail_margin
end
if s2_lp_follower_tail_margin < tail_margin_min_v
  let tail_margin_min_v = s2_lp_follower_tail_margin
end
if s2_ref_tail_margin < tail_margin_min_v
  let tail_margin_min_v = s2_ref_tail_margin
end
if s2_pair_margin < device_margin_min_v
  let device_margin_min_v = s2_pair_margin
end
if s2_follower_margin < device_margin_min_v
  let device_margin_min_v = s2_follower_margin
end
if s2_lp_follower_margin < device_margin_min_v
  let device_margin_min_v = s2_lp_follower_margin
end
if s2_ref_copy_margin < device_margin_min_v
  let device_margin_min_v = s2_ref_copy_margin
end
if s3_pair_tail_margin < tail_margin_min_v
  let tail_margin_min_v = s3_pair_tail_margin
end
if s3_follower_tail_margin < tail_margin_min_v
  let tail_margin_min_v = s3_follower_tail_margin
end
if s3_lp_follower_tail_margin < tail_margin_min_v
  let tail_margin_min_v = s3_lp_follower_tail_margin
end
if s3_ref_tail_margin < tail_margin_min_v
  let tail_margin_min_v = s3_ref_tail_margin
end
if s3_pair_margin < device_margin_min_v
  let device_margin_min_v = s3_pair_margin
end
if s3_follower_margin < device_margin_min_v
  let device_margin_min_v = s3_follower_margin
end
if s3_lp_follower_margin < device_margin_min_v
  let device_margin_min_v = s3_lp_follower_margin
end
if s3_ref_copy_margin < device_margin_min_v
  let device_margin_min_v = s3_ref_copy_margin
end
if s4_pair_tail_margin < tail_margin_min_v
  let tail_margin_min_v = s4_pair_tail_margin
end
if s4_follower_tail_margin < tail_margin_min_v
  let tail_margin_min_v = s4_follower_tail_margin
end
if s4_lp_follower_tail_margin < tail_margin_min_v
  let tail_margin_min_v = s4_lp_follower_tail_margin
end
if s4_ref_tail_margin < tail_margin_min_v
  let tail_margin_min_v = s4_ref_tail_margin
end
if s4_pair_margin < device_margin_min_v
  let device_margin_min_v = s4_pair_margin
end
if s4_follower_margin < device_margin_min_v
  let device_margin_min_v = s4_follower_margin
end
if s4_lp_follower_margin < device_margin_min_v
  let device_margin_min_v = s4_lp_follower_margin
end
if s4_ref_copy_margin < device_margin_min_v
  let device_margin_min_v = s4_ref_copy_margin
end
let mirror_margin_min_v = mirror_in_margin
if mirror_in_cascode_margin < mirror_margin_min_v
  let mirror_margin_min_v = mirror_in_cascode_margin
end
if mirror_out_margin < mirror_margin_min_v
  let mirror_margin_min_v = mirror_out_margin
end
if mirror_out_cascode_margin < mirror_margin_min_v
  let mirror_margin_min_v = mirror_out_cascode_margin
end
echo "tail_margin_min_v = $&tail_margin_min_v"
echo "device_margin_min_v = $&device_margin_min_v"
echo "mirror_margin_min_v = $&mirror_margin_min_v"

ac dec 100 100k 1G
* stage 1: LP on the I outputs, HP on the Q outputs
let lp1 = v(b1pi) - v(b1ni)
let hp1 = v(b1pq) - v(b1nq)
let gain1 = db(sqrt(mag(lp1)^2 + mag(hp1)^2))
let ratio1 = mag(lp1)/mag(hp1)
let skew1 = real(hp1/lp1)
let s1_pole = -1
let s1_gain_1mhz_db = 999
let s1_gain_30mhz_db = 999
let s1_lp_hp_1mhz = -1
let s1_lp_hp_100mhz = -1
let s1_floor_re = -1
meas ac s1_gain_1mhz_db find gain1 at=1e6
meas ac s1_gain_30mhz_db find gain1 at=30e6
meas ac s1_pole when ratio1=1
meas ac s1_lp_hp_1mhz find ratio1 at=1e6
meas ac s1_lp_hp_100mhz find ratio1 at=100e6
meas ac s1_floor_re find skew1 at=1e6
let s1_pole_mhz = s1_pole/1e6
let s1_floor_pct = 100*sqrt(1/s1_lp_hp_1mhz^2 - 1/(100*s1_lp_hp_100mhz)^2)
let s1_floor_re_pct = 100*s1_floor_re
echo "s1_gain_1mhz_db = $&s1_gain_1mhz_db"
echo "s1_gain_30mhz_db = $&s1_gain_30mhz_db"
echo "s1_pole_mhz = $&s1_pole_mhz"
echo "s1_lp_hp_1mhz = $&s1_lp_hp_1mhz"
echo "s1_lp_hp_100mhz = $&s1_lp_hp_100mhz"
echo "s1_floor_pct = $&s1_floor_pct"
echo "s1_floor_re_pct = $&s1_floor_re_pct"

* stage 2: LP on the I outputs, HP on the Q outputs
let lp2 = v(b2pi) - v(b2ni)
let hp2 = v(b2pq) - v(b2nq)
let gain2 = db(sqrt(mag(lp2)^2 + mag(hp2)^2))
let ratio2 = mag(lp2)/mag(hp2)
let skew2 = real(hp2/lp2)
let s2_pole = -1
let s2_gain_1mhz_db = 999
let s2_gain_30mhz_db = 999
let s2_lp_hp_1mhz = -1
let s2_lp_hp_100mhz = -1
let s2_floor_re = -1
meas ac s2_gain_1mhz_db find gain2 at=1e6
meas ac s2_gain_30mhz_db find gain2 at=30e6
meas ac s2_pole when ratio2=1
meas ac s2_lp_hp_1mhz find ratio2 at=1e6
meas ac s2_lp_hp_100mhz find ratio2 at=100e6
meas ac s2_floor_re find skew2 at=1e6
let s2_pole_mhz = s2_pole/1e6
let s2_floor_pct = 100*sqrt(1/s2_lp_hp_1mhz^2 - 1/(100*s2_lp_hp_100mhz)^2)
let s2_floor_re_pct = 100*s2_floor_re
echo "s2_gain_1mhz_db = $&s2_gain_1mhz_db"
echo "s2_gain_30mhz_db = $&s2_gain_30mhz_db"
echo "s2_pole_mhz = $&s2_pole_mhz"
echo "s2_lp_hp_1mhz = $&s2_lp_hp_1mhz"
echo "s2_lp_hp_100mhz = $&s2_lp_hp_100mhz"
echo "s2_floor_pct = $&s2_floor_pct"
echo "s2_floor_re_pct = $&s2_floor_re_pct"

* stage 3: LP on the I outputs, HP on the Q outputs
let lp3 = v(b3pi) - v(b3ni)
let hp3 = v(b3pq) - v(b3nq)
let gain3 = db(sqrt(mag(lp3)^2 + mag(hp3)^2))
let ratio3 = mag(lp3)/mag(hp3)
let skew3 = real(hp3/lp3)
let s3_pole = -1
let s3_gain_1mhz_db = 999
let s3_gain_30mhz_db = 999
let s3_lp_hp_1mhz = -1
let s3_lp_hp_100mhz = -1
let s3_floor_re = -1
meas ac s3_gain_1mhz_db find gain3 at=1e6
meas ac s3_gain_30mhz_db find gain3 at=30e6
meas ac s3_pole when ratio3=1
meas ac s3_lp_hp_1mhz find ratio3 at=1e6
meas ac s3_lp_hp_100mhz find ratio3 at=100e6
meas ac s3_floor_re find skew3 at=1e6
let s3_pole_mhz = s3_pole/1e6
let s3_floor_pct = 100*sqrt(1/s3_lp_hp_1mhz^2 - 1/(100*s3_lp_hp_100mhz)^2)
let s3_floor_re_pct = 100*s3_floor_re
echo "s3_gain_1mhz_db = $&s3_gain_1mhz_db"
echo "s3_gain_30mhz_db = $&s3_gain_30mhz_db"
echo "s3_pole_mhz = $&s3_pole_mhz"
echo "s3_lp_hp_1mhz = $&s3_lp_hp_1mhz"
echo "s3_lp_hp_100mhz = $&s3_lp_hp_100mhz"
echo "s3_floor_pct = $&s3_floor_pct"
echo "s3_floor_re_pct = $&s3_floor_re_pct"

* stage 4: LP on the I outputs, HP on the Q outputs
let lp4 = v(b4pi) - v(b4ni)
let hp4 = v(b4pq) - v(b4nq)
let gain4 = db(sqrt(mag(lp4)^2 + mag(hp4)^2))
let ratio4 = mag(lp4)/mag(hp4)
let skew4 = real(hp4/lp4)
let s4_pole = -1
let s4_gain_1mhz_db = 999
let s4_gain_30mhz_db = 999
let s4_lp_hp_1mhz = -1
let s4_lp_hp_100mhz = -1
let s4_floor_re = -1
meas ac s4_gain_1mhz_db find gain4 at=1e6
meas ac s4_gain_30mhz_db find gain4 at=30e6
meas ac s4_pole when ratio4=1
meas ac s4_lp_hp_1mhz find ratio4 at=1e6
meas ac s4_lp_hp_100mhz find ratio4 at=100e6
meas ac s4_floor_re find skew4 at=1e6
let s4_pole_mhz = s4_pole/1e6
let s4_floor_pct = 100*sqrt(1/s4_lp_hp_1mhz^2 - 1/(100*s4_lp_hp_100mhz)^2)
let s4_floor_re_pct = 100*s4_floor_re
echo "s4_gain_1mhz_db = $&s4_gain_1mhz_db"
echo "s4_gain_30mhz_db = $&s4_gain_30mhz_db"
echo "s4_pole_mhz = $&s4_pole_mhz"
echo "s4_lp_hp_1mhz = $&s4_lp_hp_1mhz"
echo "s4_lp_hp_100mhz = $&s4_lp_hp_100mhz"
echo "s4_floor_pct = $&s4_floor_pct"
echo "s4_floor_re_pct = $&s4_floor_re_pct"

* flatness of A, 1 against 30 MHz, worst stage
let s1_flat_db = abs(s1_gain_1mhz_db - s1_gain_30mhz_db)
let s2_flat_db = abs(s2_gain_1mhz_db - s2_gain_30mhz_db)
let s3_flat_db = abs(s3_gain_1mhz_db - s3_gain_30mhz_db)
let s4_flat_db = abs(s4_gain_1mhz_db - s4_gain_30mhz_db)
let flat_max_db = s1_flat_db
if s2_flat_db > flat_max_db
  let flat_max_db = s2_flat_db
end
if s3_flat_db > flat_max_db
  let flat_max_db = s3_flat_db
end
if s4_flat_db > flat_max_db
  let flat_max_db = s4_flat_db
end
echo "flat_max_db = $&flat_max_db"

* quadrature check at the 16 MHz stage's own pole
let desi = v(bdpi) - v(bdni)
let desq = v(bdpq) - v(bdnq)
let imgi = v(bipi) - v(bini)
let imgq = v(bipq) - v(binq)
let irri = db(mag(desi)/mag(imgi))
let irrq = db(mag(desq)/mag(imgq))
let desdb = db(desi)
let imgdb = db(imgi)
let lead = 180/pi*cph(desq/desi)
let q16_irr_i_db = -999
let q16_irr_q_db = -999
let q16_desired_db = -999
let q16_image_db = -999
let q16_q_lead_deg = -999
meas ac q16_irr_i_db find irri at=$&s3_pole
meas ac q16_irr_q_db find irrq at=$&s3_pole
meas ac q16_desired_db find desdb at=$&s3_pole
meas ac q16_image_db find imgdb at=$&s3_pole
meas ac q16_q_lead_deg find lead at=$&s3_pole
echo "q16_irr_i_db = $&q16_irr_i_db"
echo "q16_irr_q_db = $&q16_irr_q_db"
echo "q16_desired_db = $&q16_desired_db"
echo "q16_image_db = $&q16_image_db"
echo "q16_q_lead_deg = $&q16_q_lead_deg"
let q16_irr_best_db = -999
let q16_irr_best_mhz = -1
meas ac q16_irr_best_db max irri from=5e6 to=50e6
meas ac q16_irr_best_at max_at irri from=5e6 to=50e6
let q16_irr_best_mhz = q16_irr_best_at/1e6
echo "q16_irr_best_db = $&q16_irr_best_db"
echo "q16_irr_best_mhz = $&q16_irr_best_mhz"
.endc
.end
