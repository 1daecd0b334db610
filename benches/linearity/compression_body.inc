* compression benches: the whole circuit from its operating point, one desired-sequence tone stepped up in level
.include cells/pawphase_core.sp

.options klu

Vdd vdd 0 {vdd}
Vrx vdd_rx 0 {vdd}

* mode pin: a register bit of the same supply domain, through the register's 1 kOhm
Enarrow narrow_reg 0 vdd 0 {narrow}
Rnarrow narrow_reg narrow 1k

* tone level, peak differential at the sources
* 5 mV for the first 2.5 us, read over its last 0.5 us, gives the small-signal gain (about
* 0.003 dB compressed) once the coupling networks have settled. Eleven levels in 2 dB steps from
* 30 mV follow, each held 1 us and read over its last 0.5 us. Every step falls on a whole period
* of the tone, where I peaks and Q crosses zero. Large levels shift the bias, which the coupling
* networks pass on slowly: held 4 us from 95 to 238 mV at slow_cold, the levels read within
* 0.03 dB of these in wide mode and 0.17 dB in narrow mode, and the 1 dB point moves 0.02 and
* 0.17 dB. The top level, 300 mV, is past the 1 dB point at slow_cold and tt in both modes, but
* at fast_hot the gain is still within 0.4 dB there, so that corner fails the post script.
Vlevel level 0 pwl(0 5m 2.5u 5m 2.501u 30m 3.5u 30m 3.501u 37.8m 4.5u 37.8m 4.501u 47.5m
+ 5.5u 47.5m 5.501u 59.9m 6.5u 59.9m 6.501u 75.4m 7.5u 75.4m 7.501u 94.9m 8.5u 94.9m 8.501u 119m
+ 9.5u 119m 9.501u 150m 10.5u 150m 10.501u 189m 11.5u 189m 11.501u 238m 12.5u 238m 12.501u 300m 13.5u 300m)

* quadrature drive through the mixer's 1 kOhm a pin: I = cos, Q = -sin, so Q leads I
Bpi tpi 0 V = 0.6 + v(level)/2*cos(2*pi*tone*time)
Bni tni 0 V = 0.6 - v(level)/2*cos(2*pi*tone*time)
Bpq tpq 0 V = 0.6 - v(level)/2*sin(2*pi*tone*time)
Bnq tnq 0 V = 0.6 + v(level)/2*sin(2*pi*tone*time)
Rpi tpi ip_i 1k
Rni tni in_i 1k
Rpq tpq ip_q 1k
Rnq tnq in_q 1k

xcore ip_i in_i ip_q in_q outp outn test en_ib en_cm en_vg narrow iref_load vcm vdd 0 pawphase_core
xload outp outn iref_load vcm vdd_rx 0 pps_load

* enables held low through the controller's output resistance, tester pin open into 1 MOhm
Rib en_ib 0 1k
Rcm en_cm 0 1k
Rvg en_vg 0 1k
Rtest test 0 1meg

.csparam tstep={tstep} tmax={tmax}

.control
set num_threads=1
save ip_i in_i outp outn

tran $&tstep 13.5u 2u $&tmax
linearize
let vin = v(ip_i) - v(in_i)
let vout = v(outp) - v(outn)

set wr_singlescale
set wr_vecnames
wrdata compression.dat vin vout
.endc
