* noise benches: output noise of the filter and its desired gain, from 1 kOhm quadrature sources
.include benches/tb_drive.inc
.include cells/pawphase_core.sp

* no KLU here: it breaks .noise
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

* output noise with every device's share at every point
* The noise runs first because a save list would leave its plot empty. The input source named
* here sets only ngspice's own input referral, which we do not use.
noise v(outp, outn) v.xdrv.vpi lin $&points $&fstart $&fstop 1
setplot noise1
set filetype=ascii
write noise.raw

* desired gain at the same points, differential output over the differential I input
save ip_i in_i outp outn
ac lin $&points $&fstart $&fstop
let gain_des = mag(v(outp) - v(outn)) / mag(v(ip_i) - v(in_i))
set wr_singlescale
set wr_vecnames
wrdata noise_gain.dat gain_des
.endc
