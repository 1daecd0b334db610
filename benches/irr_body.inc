* image rejection and gain benches: the filter with quadrature sources of both sequences
.include benches/tb_drive.inc
.include cells/pawphase_core.sp

* KLU takes 40% off each run, with the same figures
.options klu

Vdd vdd 0 dc {vdd}
Vrx vdd_rx 0 dc {vdd}

xdrv ip_i in_i ip_q in_q tb_drive aci=1 acd=1 acm=0
* mode pin: a register bit of the same supply domain, through the register's 1 kOhm
.param narrow=0
Enarrow narrow_reg 0 vdd 0 {narrow}
Rnarrow narrow_reg narrow 1k

xcore ip_i in_i ip_q in_q outp outn test en_ib en_cm en_vg narrow iref_load vcm vdd 0 pawphase_core
xload outp outn iref_load vcm vdd_rx 0 pps_load

* enables held low through the controller's output resistance, tester pin open into 1 MOhm
Rib en_ib 0 1k
Rcm en_cm 0 1k
Rvg en_vg 0 1k
Rtest test 0 1meg

* sweep set by the deck
.csparam points={points} fstart={fstart} fstop={fstop}

.control
set num_threads=1
save ip_i in_i outp outn

* desired sequence
ac lin $&points $&fstart $&fstop
let gain_des = mag(v(outp) - v(outn)) / mag(v(ip_i) - v(in_i))
set desired_sweep = $curplot

* image sequence
alter @v.xdrv.vpqd[acmag] = 0
alter @v.xdrv.vnqd[acmag] = 0
alter @v.xdrv.vpqm[acmag] = 0.5
alter @v.xdrv.vnqm[acmag] = 0.5
ac lin $&points $&fstart $&fstop
let gain_img = mag(v(outp) - v(outn)) / mag(v(ip_i) - v(in_i))
let gain_des = {$desired_sweep}.gain_des

set wr_singlescale
set wr_vecnames
wrdata irr.dat gain_des gain_img
.endc
