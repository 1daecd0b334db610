* model stage fit: one stage through 1 kOhm, loaded by the next, AC with I then Q driven, or two tones on I
* Each stage has decks of its own, so that its transient steps at 32 a period of its own upper
* tone and not of the 30 MHz stage's. The tones start in the phase that the stage's fitted
* coupling corner gives them in steady state, so the start leaves almost no exponential at the
* gates. After half a microsecond k3 is then within 0.5 % of its settled value (5 MHz stage at
* fast_hot, the slowest to settle) and within 0.1 % for the 16 and 30 MHz stages. In narrow
* mode the 2.5 MHz stage's lower product falls at 1 MHz, where it reads more of what the start
* leaves, so the narrow decks settle for 2 us.
.include @HEADER@
.include @NETLIST@

Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}

* bias: xbias feeds the stage, xbias_load its load, the other legs run into tail-unit diodes
* mode pin, as the core's
.param narrow=@NARROW@
Enarrow narrow_reg 0 vdd 0 {narrow}
Rnarrow narrow_reg narrow 1k

xbias vdd 0 iref u2 u3 u4 u5 u6 u7 vcm pc narrow pps_bias
xbias_load vdd 0 iref_load w2 w3 w4 w5 w6 w7 vcm_load pc_load narrow pps_bias
XMU2 u2 u2 0 0 sg13_lv_nmos w=24u l=2u ng=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u
XMU3 u3 u3 0 0 sg13_lv_nmos w=24u l=2u ng=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u
XMU4 u4 u4 0 0 sg13_lv_nmos w=24u l=2u ng=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u
XMU5 u5 u5 0 0 sg13_lv_nmos w=24u l=2u ng=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u
XMU6 u6 u6 0 0 sg13_lv_nmos w=24u l=2u ng=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u
XMU7 u7 u7 0 0 sg13_lv_nmos w=24u l=2u ng=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u
XMW2 w2 w2 0 0 sg13_lv_nmos w=24u l=2u ng=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u
XMW3 w3 w3 0 0 sg13_lv_nmos w=24u l=2u ng=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u
XMW4 w4 w4 0 0 sg13_lv_nmos w=24u l=2u ng=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u
XMW5 w5 w5 0 0 sg13_lv_nmos w=24u l=2u ng=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u
XMW6 w6 w6 0 0 sg13_lv_nmos w=24u l=2u ng=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u
XMW7 w7 w7 0 0 sg13_lv_nmos w=24u l=2u ng=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u

* small-signal drive, I first
Vac_pi ac_pi 0 dc 0 ac 0.5
Vac_ni ac_ni 0 dc 0 ac 0.5 180
Vac_pq ac_pq 0 dc 0 ac 0
Vac_nq ac_nq 0 dc 0 ac 0 180
Vlevel level 0 dc @LEVEL@

* two tones either side of the pole, 40 mV peak differential each at level 1
* Every tone and product is a multiple of 0.5 MHz, so 2 us hold whole periods. The AC
* deck sets level 0, so that its operating point has no tone in it.
.param first=@FIRST@ second=@SECOND@ coupling=@COUPLING@
Bpi tpi ac_pi V = 0.6 + 0.02*v(level)*(sin(2*pi*first*time - atan(coupling/first)) + sin(2*pi*second*time - atan(coupling/second)))
Bni tni ac_ni V = 0.6 - 0.02*v(level)*(sin(2*pi*first*time - atan(coupling/first)) + sin(2*pi*second*time - atan(coupling/second)))
Vq_p tpq ac_pq dc 0.6
Vq_n tnq ac_nq dc 0.6
Rpi tpi ip_i 1k
Rni tni in_i 1k
Rpq tpq ip_q 1k
Rnq tnq in_q 1k

xstage ip_i in_i ip_q in_q op_i on_i op_q on_q iref vcm vdd 0 @CELL@
xload op_i on_i op_q on_q np_i nn_i np_q nn_q iref_load vcm_load vddl 0 @LOAD@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save ip_i in_i ip_q in_q op_i on_i op_q on_q

* I driven, then Q driven
if @RUN_AC@
ac dec 50 @SWEEP_START@ 100e6
let ii_re = real((v(op_i) - v(on_i))/(v(ip_i) - v(in_i)))
let ii_im = imag((v(op_i) - v(on_i))/(v(ip_i) - v(in_i)))
let iq_re = real((v(op_q) - v(on_q))/(v(ip_i) - v(in_i)))
let iq_im = imag((v(op_q) - v(on_q))/(v(ip_i) - v(in_i)))
wrdata @NAME@_ac_i.dat ii_re ii_im iq_re iq_im
alter @vac_pi[acmag] = 0
alter @vac_ni[acmag] = 0
alter @vac_pq[acmag] = 0.5
alter @vac_nq[acmag] = 0.5
ac dec 50 @SWEEP_START@ 100e6
let qq_re = real((v(op_q) - v(on_q))/(v(ip_q) - v(in_q)))
let qq_im = imag((v(op_q) - v(on_q))/(v(ip_q) - v(in_q)))
let qi_re = real((v(op_i) - v(on_i))/(v(ip_q) - v(in_q)))
let qi_im = imag((v(op_i) - v(on_i))/(v(ip_q) - v(in_q)))
wrdata @NAME@_ac_q.dat qq_re qq_im qi_re qi_im
end

* two tones on I, the simulator's own points
* linearize would read a tone up to 0.5 % low between points 32 to a period, so the bench
* resamples them itself.
if @RUN_TONES@
tran @STEP@ @STOP@ 0 @STEP@
let vin = v(ip_i) - v(in_i)
let out_i = v(op_i) - v(on_i)
let out_q = v(op_q) - v(on_q)
wrdata @NAME@_tones_@TAG@.dat vin out_i out_q
end
.endc
.end
