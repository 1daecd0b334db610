* mode: narrow start-up, then the mode pin toggled to wide and back, with tones of both sequences
.include benches/tb_drive.inc

* KLU halves the time of a step here
.options klu

Vdd vdd 0 pwl(0 0 2u {vdd})
Vrx vdd_rx 0 pwl(0 0 2u {vdd})

* desired tones at 7, 9, 11 and 13 MHz, image tones at 8 and 12 MHz, one drive each
* The two drives share their output nodes, so each tone is half its amp and the two 1 kOhm in
* parallel with 500 Ohm make the mixer's 1 kOhm. Two desired tones and an image tone mix into
* the desired sequence at 8 and 12 MHz (7 + 9 - 8 MHz, for example), so the desired tones are
* only 1 mV. At 10 mV that product read the rejection at 8 MHz 8 dB under the AC figure
* (wide mode, tt, extracted stages).
xdes sum_pi sum_ni sum_pq sum_nq tb_drive seq=1 amp=2m f1=7e6 f2=9e6 f3=11e6 f4=13e6
ximg sum_pi sum_ni sum_pq sum_nq tb_drive seq=-1 amp=20m f1=8e6 f2=12e6
Rpi sum_pi ip_i 500
Rni sum_ni in_i 500
Rpq sum_pq ip_q 500
Rnq sum_nq in_q 500

* mode pin: a register bit of the same supply domain, through the register's 1 kOhm
* Narrow from power-up, wide from 22 us and narrow again from 42 us, with 1 ns edges.
Vbit bit 0 pwl(0 1 22u 1 22.001u 0 42u 0 42.001u 1)
Bnarrow narrow_reg 0 v = v(vdd) * v(bit)
Rnarrow narrow_reg narrow 1k

.include benches/startup_body.inc

.control
save ip_i in_i outp outn narrow

* The largest step sets the rejection error at 8 MHz, where the image is 57 dB down at tt.
* In a 10 us wide-mode run (extracted stages, tt) it read 3.0 dB above the AC at 5 ns,
* 1.0 dB at 3 ns, 0.4 dB at 2 ns and nothing at 1 ns. We take 2.5 ns, which keeps the run
* under four CPU-minutes, and cut the narrow start-up to 20 us for the same reason. The run
* ends in narrow mode 60 us after the ramp, and the post compares those tails with the ones
* at the end of the start-up. At 2.5 ns the settled rejections of this run lie within
* 0.75 dB of the AC at all three corners.
* The time points are written as they are, so a tail's spike at a pin edge is kept.
tran 2.5n 62u 0 2.5n
let vin = v(ip_i) - v(in_i)
let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata mode.dat all
.endc
.end
