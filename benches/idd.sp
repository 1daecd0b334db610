* idd: supply current of the filter in normal operation, from a transient
.include benches/tb_drive.inc
.include cells/pawphase_core.sp

* KLU halves the run, with the same figure
.options klu

Vdd vdd 0 pwl(0 0 2u {vdd})
Vrx vdd_rx 0 pwl(0 0 2u {vdd})

xdrv ip_i in_i ip_q in_q tb_drive seq=1 amp=10m f1=16e6
* mode pin: a register bit of the same supply domain, through the register's 1 kOhm
.param narrow=0
Enarrow narrow_reg 0 vdd 0 {narrow}
Rnarrow narrow_reg narrow 1k

xcore ip_i in_i ip_q in_q outp outn test en_ib en_cm en_vg narrow iref_load vcm vdd 0 pawphase_core
xload outp outn iref_load vcm vdd_rx 0 pps_load
Rib en_ib 0 1k
Rcm en_cm 0 1k
Rvg en_vg 0 1k
Rtest test 0 1meg

.control
set num_threads=1
save i(vdd)
tran 1n 12u 10u 2n
linearize
let idd = -i(vdd)
set wr_singlescale
set wr_vecnames
wrdata idd.dat idd
.endc
.end
