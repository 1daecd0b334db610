* model chain check: the circuit's image rejection at 26 MHz (13 MHz narrow), AC, both sequences, as the irr bench
* The row compares small-signal rejection, so an operating point and two short AC sweeps are all it needs.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/tb_drive.inc
.include @ROOT@/cells/pawphase_core.sp

Vdd vdd 0 dc {vdd}
Vrx vdd_rx 0 dc {vdd}

xdrv ip_i in_i ip_q in_q tb_drive aci=1 acd=1 acm=0
* mode pin: a register bit of the same supply domain, through the register's 1 kOhm
.param narrow=@NARROW@
Enarrow narrow_reg 0 vdd 0 {narrow}
Rnarrow narrow_reg narrow 1k

xcore ip_i in_i ip_q in_q outp outn test en_ib en_cm en_vg narrow iref_load vcm vdd 0 pawphase_core
xload outp outn iref_load vcm vdd_rx 0 pps_load

* enables held low through the controller's output resistance, tester pin open into 1 MOhm
Rib en_ib 0 1k
Rcm en_cm 0 1k
Rvg en_vg 0 1k
Rtest test 0 1meg

* tail unit for the test pin's current level
* The 8.5 MHz stage is drawn and its extracted devices are renumbered, so a bench-level
* copy of its high-pass follower tail (XMTH_PI) stands in. Its gate and drain follow the
* stage's gate line and that tail's drain through unity buffers.
Etail_g tail_g 0 xcore.iref2 0 1
Etail_d tail_d 0 xcore.xs2.fh_pi 0 1
XTAIL tail_d tail_g 0 0 sg13_lv_nmos w=24u l=2u ng=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* levels the test pin reads, for the model's test output
op
let output_cm_v = (v(outp) + v(outn))/2
let diode_gate_v = v(xcore.s1_pi)
let tail_unit_a = @n.xtail.nsg13_lv_nmos[ids]
wrdata chain_op.dat output_cm_v diode_gate_v tail_unit_a

save ip_i in_i ip_q in_q outp outn

* desired sequence
ac lin 3 @CHAIN_START@ @CHAIN_STOP@
let desired_re = real((v(outp) - v(outn))/(v(ip_i) - v(in_i)))
let desired_im = imag((v(outp) - v(outn))/(v(ip_i) - v(in_i)))
let desired_q_re = real((v(ip_q) - v(in_q))/(v(ip_i) - v(in_i)))
let desired_q_im = imag((v(ip_q) - v(in_q))/(v(ip_i) - v(in_i)))
wrdata chain_desired.dat desired_re desired_im desired_q_re desired_q_im

* image sequence
alter @v.xdrv.vpqd[acmag] = 0
alter @v.xdrv.vnqd[acmag] = 0
alter @v.xdrv.vpqm[acmag] = 0.5
alter @v.xdrv.vnqm[acmag] = 0.5
ac lin 3 @CHAIN_START@ @CHAIN_STOP@
let image_re = real((v(outp) - v(outn))/(v(ip_i) - v(in_i)))
let image_im = imag((v(outp) - v(outn))/(v(ip_i) - v(in_i)))
let image_q_re = real((v(ip_q) - v(in_q))/(v(ip_i) - v(in_i)))
let image_q_im = imag((v(ip_q) - v(in_q))/(v(ip_i) - v(in_i)))
wrdata chain_image.dat image_re image_im image_q_re image_q_im
.endc
.end
