* testpin: the three test-mux selections in turn, read as a tester would
.include benches/tb_drive.inc
.include cells/pawphase_core.sp

Vdd vdd 0 pwl(0 0 2u {vdd})
Vrx vdd_rx 0 pwl(0 0 2u {vdd})

xdrv ip_i in_i ip_q in_q tb_drive seq=1 amp=4m f1=6e6
xcore ip_i in_i ip_q in_q outp outn test en_ib en_cm en_vg iref_load vcm vdd 0 pawphase_core
xload outp outn iref_load vcm vdd_rx 0 pps_load

* enables from the controller, 1 ns edges through 1 kOhm: replica, output common mode, diode gate
Vib sib 0 pwl(0 0 8u 0 8.001u {vdd} 18u {vdd} 18.001u 0)
Vcm scm 0 pwl(0 0 20u 0 20.001u {vdd} 30u {vdd} 30.001u 0)
Vvg svg 0 pwl(0 0 32u 0 32.001u {vdd} 42u {vdd})
Rib sib en_ib 1k
Rcm scm en_cm 1k
Rvg svg en_vg 1k

* tester: 1 MOhm input, and a 0.3 V hold that is switched in for the current reading
Vpin tester test dc 0
Rin tester 0 1meg
Vhold hold 0 dc 0.3
Vsw ctl 0 pwl(0 1 19u 1 19.001u 0)
Shold tester hold ctl 0 tester_switch
.model tester_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12

.control
set num_threads=1
save i(vpin) test outp outn xcore.s1_pi @n.xcore.xs2.xmtl_ni.nsg13_lv_nmos[ids]
tran 2n 42u 0 5n
linearize
* the replica's mirror sources its current out of the pin
let pin_ua = -i(vpin) * 1e6
let tail_ua = @n.xcore.xs2.xmtl_ni.nsg13_lv_nmos[ids] * 1e6
let vtest = v(test)
let vcm_out = (v(outp) + v(outn)) / 2
let vgate = v(xcore.s1_pi)
set wr_singlescale
set wr_vecnames
wrdata testpin.dat pin_ua tail_ua vtest vcm_out vgate
.endc
.end
