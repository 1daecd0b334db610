* testpin: the three test-mux selections in turn, read as a tester would
* The two voltage selections settle within 0.5 us of their enables. The pin current settles
* with a time constant of about 1.3 us at tt, so it is selected last and read 4 to 6 us
* after its enable.
.param tstop=18u

* frames for en_ib, en_cm and en_vg, each bit set at a falling edge, sent en_cm first
* The stop bits at 4.6, 8.3 and 11.9 us raise en_cm, en_vg and en_ib, and each next
* start bit drops the enable before it.
Vclk_cm sclk clk_vg pulse(0 {vdd} 2.5u 2n 2n 48n 100n 25)
Vclk_vg clk_vg clk_ib pulse(0 {vdd} 6.2u 2n 2n 48n 100n 25)
Vclk_ib clk_ib 0 pulse(0 {vdd} 9.8u 2n 2n 48n 100n 25)
Vsdi_cm ssdi sdi_vg pwl(0 0 2n {vdd} 100n {vdd} 102n 0 200n 0 202n {vdd} 300n {vdd} 302n 0
+ 500n 0 502n {vdd} 600n {vdd} 602n 0 700n 0 702n {vdd} 1000n {vdd} 1002n 0 1400n 0 1402n {vdd}
+ 1700n {vdd} 1702n 0 1800n 0 1802n {vdd} 1900n {vdd} 1902n 0) td=2.75u
Vsdi_vg sdi_vg sdi_ib pwl(0 0 2n {vdd} 100n {vdd} 102n 0 200n 0 202n {vdd} 300n {vdd} 302n 0
+ 500n 0 502n {vdd} 600n {vdd} 602n 0 700n 0 702n {vdd} 1000n {vdd} 1002n 0 1400n 0 1402n {vdd}
+ 1900n {vdd} 1902n 0) td=6.45u
Vsdi_ib sdi_ib 0 pwl(0 0 2n {vdd} 100n {vdd} 102n 0 200n 0 202n {vdd} 300n {vdd} 302n 0
+ 500n 0 502n {vdd} 600n {vdd} 602n 0 700n 0 702n {vdd} 1000n {vdd} 1002n 0 1400n 0 1402n {vdd}
+ 1600n {vdd} 1602n 0 1700n 0 1702n {vdd} 1900n {vdd} 1902n 0) td=10.05u

* The hold goes in after en_vg has dropped, so it never pulls on the first stage's gate line.
Vsw ctl 0 pwl(0 0 11u 0 11.001u 1)

.include benches/testpin_body.inc
.end
