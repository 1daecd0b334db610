* supply ripple benches: the filter with a ripple handle on vdd and a desired tone at its inputs
.include benches/tb_drive.inc
.include cells/pawphase_core.sp

* supply: DC with the two ripple tones in series (amplitudes ripple_1 and ripple_20 from
* the deck), and an AC handle that a deck raises for the supply sweep
.options klu
Vdd0 vdd_dc 0 dc {vdd} ac 0
Vr1 vdd_r1 vdd_dc dc 0 sin(0 {ripple_1} 1e6)
Vr20 vdd vdd_r1 dc 0 sin(0 {ripple_20} 20e6)
Vrx vdd_rx 0 dc {vdd}

* A desired tone at 7.5 MHz keeps the signal path active. No product of it with either ripple
* tone below seventh order falls on 1 or 20 MHz.
xdrv ip_i in_i ip_q in_q tb_drive seq=1 amp=10m f1=7.5e6 aci=1 acd=1 acm=0
* mode pin: a register bit of the same supply domain, through the register's 1 kOhm
.param narrow=0
Enarrow narrow_reg 0 vdd 0 {narrow}
Rnarrow narrow_reg narrow 1k

xcore ip_i in_i ip_q in_q outp outn test en_ib en_cm en_vg narrow iref_load vcm vdd 0 pawphase_core
xload outp outn iref_load vcm vdd_rx 0 pps_load
Rib en_ib 0 1k
Rcm en_cm 0 1k
Rvg en_vg 0 1k
Rtest test 0 1meg
