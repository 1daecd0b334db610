* func_narrow: whole circuit from power-up in narrow mode, tone pairs in transient, 3 to 13 MHz
* The tones are half the wide ones, so twice the steps of func give the same steps per period.
.param tone1=3e6 tone2=5.5e6 tone3=8.5e6 tone4=13e6 tstep=0.5n tmax=1n
.include benches/func_body.inc
.param narrow=1
.end
