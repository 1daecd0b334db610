* compression: whole circuit, one desired-sequence tone at 16 MHz in wide mode, stepped up in level
.param tone=16e6 narrow=0 tstep=0.25n tmax=0.5n
.include benches/linearity/compression_body.inc
.end
