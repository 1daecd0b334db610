* testpin_narrow: the pin current selection alone, in narrow mode
* The pin follows its enable within 0.5 us, but the narrow bias still creeps for a while
* after the ramp (2.5 % from 5 to 15 us at slow_cold, extracted stages). From 12 to 14 us
* the pin current moves by less than 0.05 % at every corner, so it is read there.
.param tstop=14u

* the en_ib frame, each bit set at a falling edge; its stop bit at 4.6 us raises en_ib
Vclk sclk 0 pulse(0 {vdd} 2.5u 2n 2n 48n 100n 25)
Vsdi ssdi 0 pwl(0 0 2n {vdd} 100n {vdd} 102n 0 200n 0 202n {vdd} 300n {vdd} 302n 0
+ 500n 0 502n {vdd} 600n {vdd} 602n 0 700n 0 702n {vdd} 1000n {vdd} 1002n 0 1400n 0 1402n {vdd}
+ 1600n {vdd} 1602n 0 1700n 0 1702n {vdd} 1900n {vdd} 1902n 0) td=2.75u

* en_vg is never raised here, so the hold can go in before the enable
Vsw ctl 0 pwl(0 0 4.4u 0 4.401u 1)

.include benches/testpin_body.inc
.param narrow=1
.end
