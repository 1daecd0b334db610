* whole-circuit transient benches: two copies from power-up, desired and image tone pairs
.include benches/tb_drive.inc
.include cells/pawphase_core.sp

* KLU takes a third off this run, the longest of the checks, with the same figures
.options klu

* supply ramp, 2 us
Vdd vdd 0 pwl(0 0 2u {vdd})
Vrx vdd_rx 0 pwl(0 0 2u {vdd})

* mode pin: a register bit of the same supply domain, through the register's 1 kOhm
.param narrow=0
Enarrow narrow_reg 0 vdd 0 {narrow}
Rnarrow narrow_reg narrow 1k

* two copies: one fed the desired sequence, one the image
xdrv_d ip_i_d in_i_d ip_q_d in_q_d tb_drive seq=1 amp=10m f1={tone1} f2={tone2} f3={tone3} f4={tone4}
xdes ip_i_d in_i_d ip_q_d in_q_d outp_d outn_d test_d en_d en_d en_d narrow irl_d vcm_d vdd 0 pawphase_core
xload_d outp_d outn_d irl_d vcm_d vdd_rx 0 pps_load
Ren_d en_d 0 1k
Rtest_d test_d 0 1meg

xdrv_m ip_i_m in_i_m ip_q_m in_q_m tb_drive seq=-1 amp=10m f1={tone1} f2={tone2} f3={tone3} f4={tone4}
ximg ip_i_m in_i_m ip_q_m in_q_m outp_m outn_m test_m en_m en_m en_m narrow irl_m vcm_m vdd 0 pawphase_core
xload_m outp_m outn_m irl_m vcm_m vdd_rx 0 pps_load
Ren_m en_m 0 1k
Rtest_m test_m 0 1meg

* output step and largest time step set by the deck
.csparam tstep={tstep} tmax={tmax}

.control
set num_threads=1
save ip_i_d in_i_d outp_d outn_d ip_i_m in_i_m outp_m outn_m

* whole microseconds after the bias and the couplings have settled
tran $&tstep 12u 10u $&tmax
linearize
let vin_des = v(ip_i_d) - v(in_i_d)
let vout_des = v(outp_d) - v(outn_d)
let vin_img = v(ip_i_m) - v(in_i_m)
let vout_img = v(outp_m) - v(outn_m)

set wr_singlescale
set wr_vecnames
wrdata func.dat vin_des vout_des vin_img vout_img
.endc
