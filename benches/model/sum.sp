* model sum fit: pps_sum through 1 kOhm, loaded by pps_load, AC on each path, two tones on I at two levels
* The tones start in the steady-state phase of the input coupling's typical corner. That corner
* moves by up to a factor of 1.5 over the corners, and 1 us then settles what the start leaves
* to under 1 % of a product. The narrow tones sit at half the frequency and read more of it, so
* that deck settles for 2 us. Steps are 32 a period of the upper tone.
.include @HEADER@
.include @NETLIST@

Vdd vdd 0 {vdd}
Vdd_load vdd_load 0 {vdd}

* bias, with the legs of the other blocks run into tail-unit diodes
* mode pin, as the core's
.param narrow=@NARROW@
Enarrow narrow_reg 0 vdd 0 {narrow}
Rnarrow narrow_reg narrow 1k

xbias vdd 0 iref1 iref2 iref3 iref4 iref_sum iref_test iref_load vcm pc narrow pps_bias
XMU1 iref1 iref1 0 0 sg13_lv_nmos w=24u l=2u ng=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u
XMU2 iref2 iref2 0 0 sg13_lv_nmos w=24u l=2u ng=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u
XMU3 iref3 iref3 0 0 sg13_lv_nmos w=24u l=2u ng=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u
XMU4 iref4 iref4 0 0 sg13_lv_nmos w=24u l=2u ng=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u
XMUT iref_test iref_test 0 0 sg13_lv_nmos w=24u l=2u ng=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u

* small-signal drive, I first
Vac_pi ac_pi 0 dc 0 ac 0.5
Vac_ni ac_ni 0 dc 0 ac 0.5 180
Vac_pq ac_pq 0 dc 0 ac 0
Vac_nq ac_nq 0 dc 0 ac 0 180
Vlevel level 0 dc 0

* two tones on I, 40 mV peak differential each at level 1, products on a 0.5 MHz grid
* input coupling of pps_sum, 3.04 pF into 160 kOhm
.param first=@FIRST@ second=@SECOND@ coupling=327e3
Bpi tpi ac_pi V = 0.6 + 0.02*v(level)*(sin(2*pi*first*time - atan(coupling/first)) + sin(2*pi*second*time - atan(coupling/second)))
Bni tni ac_ni V = 0.6 - 0.02*v(level)*(sin(2*pi*first*time - atan(coupling/first)) + sin(2*pi*second*time - atan(coupling/second)))
Vq_p tpq ac_pq dc 0.6
Vq_n tnq ac_nq dc 0.6
Rpi tpi ip_i 1k
Rni tni in_i 1k
Rpq tpq ip_q 1k
Rnq tnq in_q 1k

xsum ip_i in_i ip_q in_q outp outn iref_sum vcm vdd 0 narrow pps_sum
xload outp outn iref_load vcm vdd_load 0 pps_load

* output common-mode sense switches of the test mux, off-state estimate
XCcm_p outp 0 cparasitic c=20f
XCcm_n outn 0 cparasitic c=20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save ip_i in_i ip_q in_q outp outn

* I path, then Q path
ac dec 50 @SWEEP_START@ 100e6
let i_re = real((v(outp) - v(outn))/(v(ip_i) - v(in_i)))
let i_im = imag((v(outp) - v(outn))/(v(ip_i) - v(in_i)))
wrdata sum_ac_i.dat i_re i_im
alter @vac_pi[acmag] = 0
alter @vac_ni[acmag] = 0
alter @vac_pq[acmag] = 0.5
alter @vac_nq[acmag] = 0.5
ac dec 50 @SWEEP_START@ 100e6
let q_re = real((v(outp) - v(outn))/(v(ip_q) - v(in_q)))
let q_im = imag((v(outp) - v(outn))/(v(ip_q) - v(in_q)))
wrdata sum_ac_q.dat q_re q_im

* two tones at two levels 3 dB apart, the simulator's own points, which the bench resamples
alter vlevel dc = 1
tran @STEP@ @STOP@ 0 @STEP@
let vin = v(ip_i) - v(in_i)
let vout = v(outp) - v(outn)
wrdata sum_tones_high.dat vin vout
alter vlevel dc = @LOW_LEVEL@
tran @STEP@ @STOP@ 0 @STEP@
let vin = v(ip_i) - v(in_i)
let vout = v(outp) - v(outn)
wrdata sum_tones_low.dat vin vout
.endc
.end
