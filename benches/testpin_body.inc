* testpin body: the core behind the tester's serial port and controller, and the pin reading
.include benches/tb_drive.inc
.include cells/pawphase_core.sp

* rshunt: a stop bit's edge stopped the run with a step too small at slow_cold.
* One TOhm from every node to ground lets it through and moves no figure. KLU halves the run.
.options rshunt=1e12 klu

Vdd vdd 0 pwl(0 0 2u {vdd})
Vrx vdd_rx 0 pwl(0 0 2u {vdd})

xdrv ip_i in_i ip_q in_q tb_drive seq=1 amp=4m f1=6e6
* mode pin: a register bit of the same supply domain, through the register's 1 kOhm
.param narrow=0
Enarrow narrow_reg 0 vdd 0 {narrow}
Rnarrow narrow_reg narrow 1k

xcore ip_i in_i ip_q in_q outp outn test en_ib en_cm en_vg narrow iref_load vcm vdd 0 pawphase_core
xload outp outn iref_load vcm vdd_rx 0 pps_load

* tester's serial port: 10 MHz bursts with 2 ns edges through 1 kOhm, one frame in each
* The reset is pulsed from a high start, because the logic simulator acts only on
* its falling edge and a low level from time zero never reaches it.
Vrst srst 0 pwl(0 {vdd} 0.5u {vdd} 0.502u 0 2.4u 0 2.402u {vdd})
Rclk sclk test_clk 1k
Rrst srst test_rst_n 1k
Rsdi ssdi test_sdi 1k

* pps_testctl in Icarus, enables through 3 ns edges and 1 kOhm
* The input bridge has one threshold, because a band between two would pass each
* edge as 0, x, 1 and clock the controller twice.
atester [test_clk test_rst_n test_sdi] [clk_d rst_n_d sdi_d] tester_in
.model tester_in adc_bridge in_low={vdd/2} in_high={vdd/2}
actl [clk_d rst_n_d sdi_d] [ib_d cm_d vg_d] testctl
.model testctl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/pps_testctl.vvp"]
aenable [ib_d cm_d vg_d] [sib scm svg] enable_out
.model enable_out dac_bridge out_low=0 out_high={vdd} t_rise=3n t_fall=3n
Rib sib en_ib 1k
Rcm scm en_cm 1k
Rvg svg en_vg 1k

* tester: 1 MOhm input, and a 0.3 V hold that is switched in for the current reading
Vpin tester test dc 0
Rin tester 0 1meg
Vhold hold 0 dc 0.3
Shold tester hold ctl 0 tester_switch
.model tester_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12

* compared tail: a copy of the 8.5 MHz stage's low-pass follower tail (XMTL_NI)
* The stage is drawn, and its extracted devices are renumbered, so a bench-level tail
* unit stands in for it. Its gate and drain are driven from the stage's gate line
* (iref2) and from that tail's drain (fl_ni) through unity buffers, so it carries the
* tail's current without loading either node.
Etail_g tail_g 0 xcore.iref2 0 1
Etail_d tail_d 0 xcore.xs2.fl_ni 0 1
XTAIL tail_d tail_g 0 0 sg13_lv_nmos w=24u l=2u ng=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u

.csparam tstop={tstop}
.control
set num_threads=1
save i(vpin) test outp outn xcore.s1_pi @n.xtail.nsg13_lv_nmos[ids]
* The edges are breakpoints, so a 25 ns largest step elsewhere reads every figure as 5 ns did.
tran 2n $&tstop 0 25n
linearize
* the replica's mirror sources its current out of the pin
let pin_ua = -i(vpin) * 1e6
let tail_ua = @n.xtail.nsg13_lv_nmos[ids] * 1e6
let vtest = v(test)
let vcm_out = (v(outp) + v(outn)) / 2
let vgate = v(xcore.s1_pi)
set wr_singlescale
set wr_vecnames
wrdata testpin.dat pin_ua tail_ua vtest vcm_out vgate
.endc
