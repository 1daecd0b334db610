* ripple: 50 mV on vdd at 1 MHz, then at 20 MHz, differential output by correlation
.include benches/tb_drive.inc
.include cells/pawphase_core.sp

* supply: DC with the ripple in series, and an AC handle for the check sweep
* One tone at a time: together the two tones make a 100 mV peak, twice the ripple being judged.
.param ripple_1=50m ripple_20=0
.options klu
Vdd0 vdd_dc 0 dc {vdd} ac 0
Vr1 vdd_r1 vdd_dc dc 0 sin(0 {ripple_1} 1e6)
Vr20 vdd vdd_r1 dc 0 sin(0 {ripple_20} 20e6)
Vrx vdd_rx 0 dc {vdd}

* A desired tone at 7.5 MHz keeps the signal path active. No product of it with either ripple
* tone below seventh order falls on 1 or 20 MHz.
xdrv ip_i in_i ip_q in_q tb_drive seq=1 amp=10m f1=7.5e6 aci=1 acd=1 acm=0
xcore ip_i in_i ip_q in_q outp outn test en_ib en_cm en_vg iref_load vcm vdd 0 pawphase_core
xload outp outn iref_load vcm vdd_rx 0 pps_load
Rib en_ib 0 1k
Rcm en_cm 0 1k
Rvg en_vg 0 1k
Rtest test 0 1meg

.control
set num_threads=1
save vdd outp outn ip_i in_i

* couplings settle for 3 us, then two whole periods of 1 MHz
set wr_singlescale
set wr_vecnames
tran 0.5n 5u 3u 1n
linearize
let vout = v(outp) - v(outn)
wrdata ripple_1mhz.dat vdd vout

alterparam ripple_1=0
alterparam ripple_20=50m
reset
tran 0.5n 5u 3u 1n
linearize
let vout = v(outp) - v(outn)
wrdata ripple_20mhz.dat vdd vout

* desired gain at the ripple frequencies
ac lin 20 1e6 20e6
let gain_des = mag(v(outp) - v(outn)) / mag(v(ip_i) - v(in_i))
set desired_sweep = $curplot

* supply to differential output, AC, as a check beside the transient
alter @v.xdrv.vpi[acmag] = 0
alter @v.xdrv.vni[acmag] = 0
alter @v.xdrv.vpqd[acmag] = 0
alter @v.xdrv.vnqd[acmag] = 0
alter @vdd0[acmag] = 1
ac lin 20 1e6 20e6
let gain_sup = mag(v(outp) - v(outn)) / mag(v(vdd))
let gain_des = {$desired_sweep}.gain_des
wrdata ripple_ac.dat gain_des gain_sup
.endc
.end
