* noise: output and input-referred noise of the filter, 6 to 26 MHz
.param points=41 fstart=6e6 fstop=26e6
.include benches/noise_body.inc
.end
