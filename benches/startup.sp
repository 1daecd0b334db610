* startup: the tail currents after a 2 us supply ramp, run to 53 us
.include benches/tb_drive.inc

* KLU takes 40% off the run, with the same figures
.options klu

Vdd vdd 0 pwl(0 0 2u {vdd})
Vrx vdd_rx 0 pwl(0 0 2u {vdd})

xdrv ip_i in_i ip_q in_q tb_drive seq=1 amp=4m f1=6e6
* mode pin: a register bit of the same supply domain, through the register's 1 kOhm
.param narrow=0
Enarrow narrow_reg 0 vdd 0 {narrow}
Rnarrow narrow_reg narrow 1k

.include benches/startup_body.inc

.control
tran 5n 53u 0 5n
set wr_singlescale
set wr_vecnames
wrdata startup.dat all
.endc
.end
