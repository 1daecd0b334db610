* ripple: desired gain over supply-to-differential-output gain at 1 and 20 MHz, AC
* The small-signal ratio reads within 1 dB of a 50 mV transient of the same sample (the
* ripple_tran rows), so each mismatch sample needs only its operating point and two sweeps.
.param ripple_1=0 ripple_20=0
.include benches/ripple_body.inc

.control
set num_threads=1
save vdd outp outn ip_i in_i

* desired gain
ac lin 20 1e6 20e6
let gain_des = mag(v(outp) - v(outn)) / mag(v(ip_i) - v(in_i))
set desired_sweep = $curplot

* supply to differential output
alter @v.xdrv.vpi[acmag] = 0
alter @v.xdrv.vni[acmag] = 0
alter @v.xdrv.vpqd[acmag] = 0
alter @v.xdrv.vnqd[acmag] = 0
alter @vdd0[acmag] = 1
ac lin 20 1e6 20e6
let gain_sup = mag(v(outp) - v(outn)) / mag(v(vdd))
let gain_des = {$desired_sweep}.gain_des

set wr_singlescale
set wr_vecnames
wrdata ripple_ac.dat gain_des gain_sup
.endc
.end
