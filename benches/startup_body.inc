* start-up body: one core and its load, with a bench-level copy of every tail
.include cells/pawphase_core.sp

xcore ip_i in_i ip_q in_q outp outn test en_ib en_cm en_vg narrow iref_load vcm vdd 0 pawphase_core
xload outp outn iref_load vcm vdd_rx 0 pps_load
Rib en_ib 0 1k
Rcm en_cm 0 1k
Rvg en_vg 0 1k
Rtest test 0 1meg

* tail copies of one stage
* The stages are drawn, and their extracted devices are renumbered, so each tail is
* read from a bench-level copy of its 24u/2u unit. The copy's gate follows the stage's
* gate line and its drain the tail's drain net, both through unity buffers, so it
* carries the tail's current without loading the circuit. A pair tail is two units on
* one drain, so one copy stands for each of them.
.subckt tail_copies line sp_i sp_q fl_ni fl_pi fl_nq fl_pq fh_nq fh_pq fh_pi fh_ni bf
Eline g 0 line 0 1
Esp_i d_sp_i 0 sp_i 0 1
Esp_q d_sp_q 0 sp_q 0 1
Efl_ni d_fl_ni 0 fl_ni 0 1
Efl_pi d_fl_pi 0 fl_pi 0 1
Efl_nq d_fl_nq 0 fl_nq 0 1
Efl_pq d_fl_pq 0 fl_pq 0 1
Efh_nq d_fh_nq 0 fh_nq 0 1
Efh_pq d_fh_pq 0 fh_pq 0 1
Efh_pi d_fh_pi 0 fh_pi 0 1
Efh_ni d_fh_ni 0 fh_ni 0 1
Ebf d_bf 0 bf 0 1
XSP_I d_sp_i g 0 0 sg13_lv_nmos w=24u l=2u ng=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u
XSP_Q d_sp_q g 0 0 sg13_lv_nmos w=24u l=2u ng=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u
XFL_NI d_fl_ni g 0 0 sg13_lv_nmos w=24u l=2u ng=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u
XFL_PI d_fl_pi g 0 0 sg13_lv_nmos w=24u l=2u ng=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u
XFL_NQ d_fl_nq g 0 0 sg13_lv_nmos w=24u l=2u ng=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u
XFL_PQ d_fl_pq g 0 0 sg13_lv_nmos w=24u l=2u ng=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u
XFH_NQ d_fh_nq g 0 0 sg13_lv_nmos w=24u l=2u ng=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u
XFH_PQ d_fh_pq g 0 0 sg13_lv_nmos w=24u l=2u ng=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u
XFH_PI d_fh_pi g 0 0 sg13_lv_nmos w=24u l=2u ng=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u
XFH_NI d_fh_ni g 0 0 sg13_lv_nmos w=24u l=2u ng=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u
XBF d_bf g 0 0 sg13_lv_nmos w=24u l=2u ng=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u
.ends tail_copies

xt1 xcore.iref1 xcore.xs1.sp_i xcore.xs1.sp_q xcore.xs1.fl_ni xcore.xs1.fl_pi xcore.xs1.fl_nq xcore.xs1.fl_pq
+ xcore.xs1.fh_nq xcore.xs1.fh_pq xcore.xs1.fh_pi xcore.xs1.fh_ni xcore.xs1.bf tail_copies
xt2 xcore.iref2 xcore.xs2.sp_i xcore.xs2.sp_q xcore.xs2.fl_ni xcore.xs2.fl_pi xcore.xs2.fl_nq xcore.xs2.fl_pq
+ xcore.xs2.fh_nq xcore.xs2.fh_pq xcore.xs2.fh_pi xcore.xs2.fh_ni xcore.xs2.bf tail_copies
xt3 xcore.iref3 xcore.xs3.sp_i xcore.xs3.sp_q xcore.xs3.fl_ni xcore.xs3.fl_pi xcore.xs3.fl_nq xcore.xs3.fl_pq
+ xcore.xs3.fh_nq xcore.xs3.fh_pq xcore.xs3.fh_pi xcore.xs3.fh_ni xcore.xs3.bf tail_copies
xt4 xcore.iref4 xcore.xs4.sp_i xcore.xs4.sp_q xcore.xs4.fl_ni xcore.xs4.fl_pi xcore.xs4.fl_nq xcore.xs4.fl_pq
+ xcore.xs4.fh_nq xcore.xs4.fh_pq xcore.xs4.fh_pi xcore.xs4.fh_ni xcore.xs4.bf tail_copies

.control
set num_threads=1

* 51 probes: the 11 tail copies of each stage (pairs, followers, bleeder reference feed),
* the bias leg that feeds each stage's gate line, 2 tails in the sum and 1 in the load
foreach stage xt1 xt2 xt3 xt4
  foreach tail xsp_i xsp_q xfl_ni xfl_pi xfl_nq xfl_pq xfh_nq xfh_pq xfh_pi xfh_ni xbf
    save @n.{$stage}.{$tail}.nsg13_lv_nmos[ids]
  end
end
foreach leg xl1c xl2c xl3c xl4c
  save @n.xcore.xbias.{$leg}.nsg13_lv_pmos[ids]
end
save @n.xcore.xsum.xmti.nsg13_lv_nmos[ids] @n.xcore.xsum.xmtq.nsg13_lv_nmos[ids]
save @n.xload.xmt.nsg13_lv_nmos[ids]
.endc
