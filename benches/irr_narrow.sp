* irr_narrow: image rejection and gain in narrow mode, AC, both sequences, 3 to 13 MHz
.param points=201 fstart=3e6 fstop=13e6
.include benches/irr_body.inc
.param narrow=1
.end
