* compression_narrow: whole circuit, one desired-sequence tone at 8 MHz in narrow mode, stepped up in level
* The tone is half the wide one, so twice the steps give the same steps per period.
.param tone=8e6 narrow=1 tstep=0.5n tmax=1n
.include benches/linearity/compression_body.inc
.end
