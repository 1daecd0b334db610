* noise_narrow: output and input-referred noise in narrow mode, 3 to 13 MHz
.param points=41 fstart=3e6 fstop=13e6
.include benches/noise_body.inc
.param narrow=1
.end
