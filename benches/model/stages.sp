* model stage fits: each stage through 1 kOhm, loaded by the next, AC with I then Q driven, two tones on I
.include @HEADER@
.include @NETLIST@

Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}

* bias: xbias feeds the stages under test, xbias_load their loads
xbias vdd 0 r1 r2 r3 r4 u5 u6 u7 vcm pc pps_bias
xbias_load vdd 0 l1 l2 l3 l4 w5 w6 w7 vcm_load pc_load pps_bias
XMU5 u5 u5 0 0 sg13_lv_nmos w=24u l=2u ng=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u
XMU6 u6 u6 0 0 sg13_lv_nmos w=24u l=2u ng=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u
XMU7 u7 u7 0 0 sg13_lv_nmos w=24u l=2u ng=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u
XMW5 w5 w5 0 0 sg13_lv_nmos w=24u l=2u ng=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u
XMW6 w6 w6 0 0 sg13_lv_nmos w=24u l=2u ng=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u
XMW7 w7 w7 0 0 sg13_lv_nmos w=24u l=2u ng=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u

* shared small-signal drive, under every stage's tone sources
Vac_pi ac_pi 0 dc 0 ac 0.5
Vac_ni ac_ni 0 dc 0 ac 0.5 180
Vac_pq ac_pq 0 dc 0 ac 0
Vac_nq ac_nq 0 dc 0 ac 0 180
Vlevel level 0 dc @LEVEL@

* Each stage gets two tones 0.5 MHz either side of its pole, 40 mV peak differential each
* at level 1. Every tone and product is then a multiple of 0.5 MHz, so 2 us hold whole periods.
B1pi t1pi ac_pi V = 0.6 + 0.02*v(level)*(sin(2*pi*4.5e6*time) + sin(2*pi*5.5e6*time))
B1ni t1ni ac_ni V = 0.6 - 0.02*v(level)*(sin(2*pi*4.5e6*time) + sin(2*pi*5.5e6*time))
B2pi t2pi ac_pi V = 0.6 + 0.02*v(level)*(sin(2*pi*8e6*time) + sin(2*pi*9e6*time))
B2ni t2ni ac_ni V = 0.6 - 0.02*v(level)*(sin(2*pi*8e6*time) + sin(2*pi*9e6*time))
B3pi t3pi ac_pi V = 0.6 + 0.02*v(level)*(sin(2*pi*15.5e6*time) + sin(2*pi*16.5e6*time))
B3ni t3ni ac_ni V = 0.6 - 0.02*v(level)*(sin(2*pi*15.5e6*time) + sin(2*pi*16.5e6*time))
B4pi t4pi ac_pi V = 0.6 + 0.02*v(level)*(sin(2*pi*29.5e6*time) + sin(2*pi*30.5e6*time))
B4ni t4ni ac_ni V = 0.6 - 0.02*v(level)*(sin(2*pi*29.5e6*time) + sin(2*pi*30.5e6*time))
Vq_p tq_p ac_pq dc 0.6
Vq_n tq_n ac_nq dc 0.6

* stage 1, 5 MHz
R1pi t1pi s1_ip_i 1k
R1ni t1ni s1_in_i 1k
R1pq tq_p s1_ip_q 1k
R1nq tq_n s1_in_q 1k
xs1 s1_ip_i s1_in_i s1_ip_q s1_in_q s1_op_i s1_on_i s1_op_q s1_on_q r1 vcm vdd 0 pps_stage_5m
xs1_load s1_op_i s1_on_i s1_op_q s1_on_q n1pi n1ni n1pq n1nq l1 vcm_load vddl 0 pps_stage_8m5

* stage 2, 8.5 MHz
R2pi t2pi s2_ip_i 1k
R2ni t2ni s2_in_i 1k
R2pq tq_p s2_ip_q 1k
R2nq tq_n s2_in_q 1k
xs2 s2_ip_i s2_in_i s2_ip_q s2_in_q s2_op_i s2_on_i s2_op_q s2_on_q r2 vcm vdd 0 pps_stage_8m5
xs2_load s2_op_i s2_on_i s2_op_q s2_on_q n2pi n2ni n2pq n2nq l2 vcm_load vddl 0 pps_stage_16m

* stage 3, 16 MHz, drawn
R3pi t3pi s3_ip_i 1k
R3ni t3ni s3_in_i 1k
R3pq tq_p s3_ip_q 1k
R3nq tq_n s3_in_q 1k
xs3 s3_ip_i s3_in_i s3_ip_q s3_in_q s3_op_i s3_on_i s3_op_q s3_on_q r3 vcm vdd 0 pps_stage_16m
xs3_load s3_op_i s3_on_i s3_op_q s3_on_q n3pi n3ni n3pq n3nq l3 vcm_load vddl 0 pps_stage_30m

* stage 4, 30 MHz, loaded by a copy of itself in place of the sum
R4pi t4pi s4_ip_i 1k
R4ni t4ni s4_in_i 1k
R4pq tq_p s4_ip_q 1k
R4nq tq_n s4_in_q 1k
xs4 s4_ip_i s4_in_i s4_ip_q s4_in_q s4_op_i s4_on_i s4_op_q s4_on_q r4 vcm vdd 0 pps_stage_30m
xs4_load s4_op_i s4_on_i s4_op_q s4_on_q n4pi n4ni n4pq n4nq l4 vcm_load vddl 0 pps_stage_30m

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save s1_ip_i s1_in_i s1_ip_q s1_in_q s1_op_i s1_on_i s1_op_q s1_on_q
+ s2_ip_i s2_in_i s2_ip_q s2_in_q s2_op_i s2_on_i s2_op_q s2_on_q
+ s3_ip_i s3_in_i s3_ip_q s3_in_q s3_op_i s3_on_i s3_op_q s3_on_q
+ s4_ip_i s4_in_i s4_ip_q s4_in_q s4_op_i s4_on_i s4_op_q s4_on_q

* I driven, then Q driven
if @RUN_AC@
ac dec 50 1e6 100e6
let s1_ii_re = real((v(s1_op_i) - v(s1_on_i))/(v(s1_ip_i) - v(s1_in_i)))
let s1_ii_im = imag((v(s1_op_i) - v(s1_on_i))/(v(s1_ip_i) - v(s1_in_i)))
let s1_iq_re = real((v(s1_op_q) - v(s1_on_q))/(v(s1_ip_i) - v(s1_in_i)))
let s1_iq_im = imag((v(s1_op_q) - v(s1_on_q))/(v(s1_ip_i) - v(s1_in_i)))
let s2_ii_re = real((v(s2_op_i) - v(s2_on_i))/(v(s2_ip_i) - v(s2_in_i)))
let s2_ii_im = imag((v(s2_op_i) - v(s2_on_i))/(v(s2_ip_i) - v(s2_in_i)))
let s2_iq_re = real((v(s2_op_q) - v(s2_on_q))/(v(s2_ip_i) - v(s2_in_i)))
let s2_iq_im = imag((v(s2_op_q) - v(s2_on_q))/(v(s2_ip_i) - v(s2_in_i)))
let s3_ii_re = real((v(s3_op_i) - v(s3_on_i))/(v(s3_ip_i) - v(s3_in_i)))
let s3_ii_im = imag((v(s3_op_i) - v(s3_on_i))/(v(s3_ip_i) - v(s3_in_i)))
let s3_iq_re = real((v(s3_op_q) - v(s3_on_q))/(v(s3_ip_i) - v(s3_in_i)))
let s3_iq_im = imag((v(s3_op_q) - v(s3_on_q))/(v(s3_ip_i) - v(s3_in_i)))
let s4_ii_re = real((v(s4_op_i) - v(s4_on_i))/(v(s4_ip_i) - v(s4_in_i)))
let s4_ii_im = imag((v(s4_op_i) - v(s4_on_i))/(v(s4_ip_i) - v(s4_in_i)))
let s4_iq_re = real((v(s4_op_q) - v(s4_on_q))/(v(s4_ip_i) - v(s4_in_i)))
let s4_iq_im = imag((v(s4_op_q) - v(s4_on_q))/(v(s4_ip_i) - v(s4_in_i)))
wrdata stages_ac_i.dat s1_ii_re s1_ii_im s1_iq_re s1_iq_im s2_ii_re s2_ii_im s2_iq_re s2_iq_im
+ s3_ii_re s3_ii_im s3_iq_re s3_iq_im s4_ii_re s4_ii_im s4_iq_re s4_iq_im

alter @vac_pi[acmag] = 0
alter @vac_ni[acmag] = 0
alter @vac_pq[acmag] = 0.5
alter @vac_nq[acmag] = 0.5
ac dec 50 1e6 100e6
let s1_qq_re = real((v(s1_op_q) - v(s1_on_q))/(v(s1_ip_q) - v(s1_in_q)))
let s1_qq_im = imag((v(s1_op_q) - v(s1_on_q))/(v(s1_ip_q) - v(s1_in_q)))
let s1_qi_re = real((v(s1_op_i) - v(s1_on_i))/(v(s1_ip_q) - v(s1_in_q)))
let s1_qi_im = imag((v(s1_op_i) - v(s1_on_i))/(v(s1_ip_q) - v(s1_in_q)))
let s2_qq_re = real((v(s2_op_q) - v(s2_on_q))/(v(s2_ip_q) - v(s2_in_q)))
let s2_qq_im = imag((v(s2_op_q) - v(s2_on_q))/(v(s2_ip_q) - v(s2_in_q)))
let s2_qi_re = real((v(s2_op_i) - v(s2_on_i))/(v(s2_ip_q) - v(s2_in_q)))
let s2_qi_im = imag((v(s2_op_i) - v(s2_on_i))/(v(s2_ip_q) - v(s2_in_q)))
let s3_qq_re = real((v(s3_op_q) - v(s3_on_q))/(v(s3_ip_q) - v(s3_in_q)))
let s3_qq_im = imag((v(s3_op_q) - v(s3_on_q))/(v(s3_ip_q) - v(s3_in_q)))
let s3_qi_re = real((v(s3_op_i) - v(s3_on_i))/(v(s3_ip_q) - v(s3_in_q)))
let s3_qi_im = imag((v(s3_op_i) - v(s3_on_i))/(v(s3_ip_q) - v(s3_in_q)))
let s4_qq_re = real((v(s4_op_q) - v(s4_on_q))/(v(s4_ip_q) - v(s4_in_q)))
let s4_qq_im = imag((v(s4_op_q) - v(s4_on_q))/(v(s4_ip_q) - v(s4_in_q)))
let s4_qi_re = real((v(s4_op_i) - v(s4_on_i))/(v(s4_ip_q) - v(s4_in_q)))
let s4_qi_im = imag((v(s4_op_i) - v(s4_on_i))/(v(s4_ip_q) - v(s4_in_q)))
wrdata stages_ac_q.dat s1_qq_re s1_qq_im s1_qi_re s1_qi_im s2_qq_re s2_qq_im s2_qi_re s2_qi_im
+ s3_qq_re s3_qq_im s3_qi_re s3_qi_im s4_qq_re s4_qq_im s4_qi_re s4_qi_im
end

* two tones on I, 2 us to settle and 2 us to read
tran 0.5n 4u 2u 0.5n
linearize
let s1_in = v(s1_ip_i) - v(s1_in_i)
let s1_out_i = v(s1_op_i) - v(s1_on_i)
let s1_out_q = v(s1_op_q) - v(s1_on_q)
let s2_in = v(s2_ip_i) - v(s2_in_i)
let s2_out_i = v(s2_op_i) - v(s2_on_i)
let s2_out_q = v(s2_op_q) - v(s2_on_q)
let s3_in = v(s3_ip_i) - v(s3_in_i)
let s3_out_i = v(s3_op_i) - v(s3_on_i)
let s3_out_q = v(s3_op_q) - v(s3_on_q)
let s4_in = v(s4_ip_i) - v(s4_in_i)
let s4_out_i = v(s4_op_i) - v(s4_on_i)
let s4_out_q = v(s4_op_q) - v(s4_on_q)
wrdata stages_tones_@TAG@.dat s1_in s1_out_i s1_out_q s2_in s2_out_i s2_out_q
+ s3_in s3_out_i s3_out_q s4_in s4_out_i s4_out_q

.endc
.end
