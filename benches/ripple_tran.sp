* ripple_tran: 50 mV on vdd at 1 MHz, then at 20 MHz, read by correlation beside the AC ratio
* The ripple rows take the AC ratio. This transient shows that a 50 mV tone, with its
* large-signal conversion, reads within 1 dB of it.
* One tone at a time: together the two tones make a 100 mV peak, twice the ripple being judged.
.param ripple_1=50m ripple_20=0
.include benches/ripple_body.inc

* The couplings settle for 5 us in wide mode and 7 us in narrow mode, where vcm's copies run
* at 0.375 of the current and the shared source is slower. At 3 us the narrow transient read
* 1.2 dB from the AC at sample 2, at 7 us within 0.26 dB. The sum's longer coupling (corner
* 218 kHz) made 3 us too short in wide mode as well (1.8 dB at sample 2). Two whole periods
* of 1 MHz follow.
.csparam tstart={5u + 2u*narrow} tstop={7u + 2u*narrow}

.control
set num_threads=1
save vdd outp outn ip_i in_i

set wr_singlescale
set wr_vecnames
tran 0.5n $&tstop $&tstart 1n
linearize
let vout = v(outp) - v(outn)
wrdata ripple_1mhz.dat vdd vout

alterparam ripple_1=0
alterparam ripple_20=50m
reset
tran 0.5n $&tstop $&tstart 1n
linearize
let vout = v(outp) - v(outn)
wrdata ripple_20mhz.dat vdd vout

* desired gain at the ripple frequencies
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
wrdata ripple_ac.dat gain_des gain_sup
.endc
.end
