* startup: every tail current after a 2 us supply ramp, run to 53 us
.include benches/tb_drive.inc
.include cells/pawphase_core.sp

Vdd vdd 0 pwl(0 0 2u {vdd})
Vrx vdd_rx 0 pwl(0 0 2u {vdd})

xdrv ip_i in_i ip_q in_q tb_drive seq=1 amp=4m f1=6e6
xcore ip_i in_i ip_q in_q outp outn test en_ib en_cm en_vg iref_load vcm vdd 0 pawphase_core
xload outp outn iref_load vcm vdd_rx 0 pps_load
Rib en_ib 0 1k
Rcm en_cm 0 1k
Rvg en_vg 0 1k
Rtest test 0 1meg

.control
set num_threads=1

* 47 tail probes: 11 a stage (pairs, followers, bleeder reference), 2 in the sum, 1 in the load
foreach stage xs1 xs2 xs3 xs4
  foreach tail xmt_i xmt_q xmtl_ni xmtl_pi xmtl_nq xmtl_pq xmth_nq xmth_pq xmth_pi xmth_ni xmtb
    save @n.xcore.{$stage}.{$tail}.nsg13_lv_nmos[ids]
  end
end
save @n.xcore.xsum.xmti.nsg13_lv_nmos[ids] @n.xcore.xsum.xmtq.nsg13_lv_nmos[ids]
save @n.xload.xmt.nsg13_lv_nmos[ids]

tran 5n 53u 0 5n
set wr_singlescale
set wr_vecnames
wrdata startup.dat all
.endc
.end
