* startup: the tail currents after a 2 us supply ramp, run to 53 us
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

* 37 probes: 11 tails in each schematic stage (pairs, followers, bleeder reference),
* 2 in the sum, 1 in the load, and the bias leg of the drawn 16 MHz stage
foreach stage xs1 xs2 xs4
  foreach tail xmt_i xmt_q xmtl_ni xmtl_pi xmtl_nq xmtl_pq xmth_nq xmth_pq xmth_pi xmth_ni xmtb
    save @n.xcore.{$stage}.{$tail}.nsg13_lv_nmos[ids]
  end
end
* The drawn stage is simulated from its extracted layout, whose devices are renumbered, so
* its tails are watched through the leg that feeds their gate line. That line's own time
* constant is a few nanoseconds.
save @n.xcore.xbias.xl3c.nsg13_lv_pmos[ids]
save @n.xcore.xsum.xmti.nsg13_lv_nmos[ids] @n.xcore.xsum.xmtq.nsg13_lv_nmos[ids]
save @n.xload.xmt.nsg13_lv_nmos[ids]

tran 5n 53u 0 5n
set wr_singlescale
set wr_vecnames
wrdata startup.dat all
.endc
.end
