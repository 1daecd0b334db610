* func: whole circuit from power-up, desired and image tone pairs in transient, 6 to 26 MHz
.param tone1=6e6 tone2=11e6 tone3=17e6 tone4=26e6 tstep=0.25n tmax=0.5n
.include benches/func_body.inc
.end
