* pps_testmux: tail replica, output common mode and diode-gate tap onto the test pin
.subckt pps_testmux test en_ib en_cm en_vg vg vgd vgd_pq vgd_nq outp outn iref_test pc vcm vdd vss

* enable inverters
XIBP enb_ib en_ib vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XIBN enb_ib en_ib vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XICP enb_cm en_cm vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XICN enb_cm en_cm vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XIVP enb_vg en_vg vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XIVN enb_vg en_vg vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* tail replica
* The series switch blocks iref_test in normal operation, so the leg stops
* instead of burning I_u here. Its drop only lifts the iref pin.
XSW iref_test en_ib tg vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XTD tg tg vss vss sg13_lv_nmos w=24u l=2u ng=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u
XPD tg enb_ib vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XTR rt tg vss vss sg13_lv_nmos w=24u l=2u ng=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u
* follower copy in the signal unit's two halves, gate on vcm, holds rt where a real
* tail's drain sits
XCC_1 cd vcm rt vss sg13_lv_nmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XCC_2 cd vcm rt vss sg13_lv_nmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
* XSR opens the stack in normal operation. With the mirror's diode holding rt up,
* the replica tail leaks about 0.5 uA at ff and 85 C even with its gate low.
* It is wide so that its drop leaves the copy its V_DS at ss, 85 C and 1.14 V.
XSR rd en_ib cd vss sg13_lv_nmos w=30u l=0.13u ng=1 ad=10.2p as=10.2p pd=60.68u ps=60.68u

* return mirror to the pin
* Low-voltage cascode on the bias's pc line, in the mirror tree's 20u/1u units so
* that pc suits it. Each cascode is two units in parallel, because their lower
* V_SG keeps the main devices above V_DSsat, which one unit does not. The pin
* sees only the output cascode's drain, so its 0.3 V sets nothing inside.
XPM am rd vdd vdd sg13_lv_pmos w=20u l=1u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u
XPMCA rd pc am vdd sg13_lv_pmos w=20u l=1u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u
XPMCB rd pc am vdd sg13_lv_pmos w=20u l=1u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u
XPO ao rd vdd vdd sg13_lv_pmos w=20u l=1u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u
XPOCA ro pc ao vdd sg13_lv_pmos w=20u l=1u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u
XPOCB ro pc ao vdd sg13_lv_pmos w=20u l=1u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u
XGIN ro en_ib test vss sg13_lv_nmos w=10u l=0.13u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XGIP ro enb_ib test vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* output common mode, one gate per arm
XGPN outp en_cm test vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XGPP outp enb_cm test vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XGNN outn en_cm test vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XGNP outn enb_cm test vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* diode-gate tap
XGVN vg en_vg test vss sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XGVP vg enb_vg test vdd sg13_lv_pmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
* dummies, held off, on the partner and on both Q outputs, so that every
* output of the tapped stage sees the same load
XGDN vgd vss test vss sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XGDP vgd vdd test vdd sg13_lv_pmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
XGQPN vgd_pq vss test vss sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XGQPP vgd_pq vdd test vdd sg13_lv_pmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
XGQNN vgd_nq vss test vss sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XGQNP vgd_nq vdd test vdd sg13_lv_pmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u

* wire estimates
XCW1 test vss cparasitic c=30f
XCW2 tg vss cparasitic c=5f
XCW3 rt vss cparasitic c=5f
XCW4 rd vss cparasitic c=10f
XCW6 cd vss cparasitic c=5f
XCW5 ro vss cparasitic c=5f
.ends
