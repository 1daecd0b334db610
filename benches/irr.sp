* irr: image rejection and gain, AC, both sequences on one circuit, 6 to 26 MHz
.param points=201 fstart=6e6 fstop=26e6
.include benches/irr_body.inc
.end
