* pps_bias: constant-gm bias, start-up, cascoded mirror tree and vcm
.subckt pps_bias vdd vss iref1 iref2 iref3 iref4 iref5 iref_test iref_load vcm pc

* constant-gm core, left branch
* M1 is the signal unit at I_u, so every gm1 in the chain tracks 1/R of XRS
XP1 a1 pg vdd vdd sg13_lv_pmos w=20u l=1u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u
XP1C nx pc a1 vdd sg13_lv_pmos w=20u l=1u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u
* self-biased NMOS cascode: the drop across XRN sets the V_DS of M1 and M2
XRN nx ny vss rppd w=1u l=20u
XM1C ny nx z1 vss sg13_lv_nmos w=6u l=1u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XM1 z1 ny vss vss sg13_lv_nmos w=6u l=0.5u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u

* constant-gm core, right branch (four units against the one of M1)
XP2 a2 pg vdd vdd sg13_lv_pmos w=20u l=1u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u
XP2C pg pc a2 vdd sg13_lv_pmos w=20u l=1u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u
* self-biased PMOS cascode: the drop across XRB sets the V_SD of every mirror device
XRB pg pc vss rppd w=1u l=25u
XM2CA pc nx z2 vss sg13_lv_nmos w=6u l=1u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XM2CB pc nx z2 vss sg13_lv_nmos w=6u l=1u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XM2CC pc nx z2 vss sg13_lv_nmos w=6u l=1u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XM2CD pc nx z2 vss sg13_lv_nmos w=6u l=1u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XM2A z2 ny ns vss sg13_lv_nmos w=6u l=0.5u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XM2B z2 ny ns vss sg13_lv_nmos w=6u l=0.5u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XM2C z2 ny ns vss sg13_lv_nmos w=6u l=0.5u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XM2D z2 ny ns vss sg13_lv_nmos w=6u l=0.5u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
* gm-setting resistor: I_u = 30 uA at tt
XRS ns vss vss rppd w=2u l=20.07u

* start-up
* XPS is a weak pull-up that holds XMS on while the core is off. Once the
* core runs XMK pulls su low and XMS turns off, leaving about 0.3 uA in XPS.
XPS su vss vdd vdd sg13_lv_pmos w=0.3u l=40u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMK su ny vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMS pg su ny vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* mirror tree, one cascoded leg per block
XL1 b1 pg vdd vdd sg13_lv_pmos w=20u l=1u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u
XL1C iref1 pc b1 vdd sg13_lv_pmos w=20u l=1u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u
XL2 b2 pg vdd vdd sg13_lv_pmos w=20u l=1u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u
XL2C iref2 pc b2 vdd sg13_lv_pmos w=20u l=1u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u
XL3 b3 pg vdd vdd sg13_lv_pmos w=20u l=1u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u
XL3C iref3 pc b3 vdd sg13_lv_pmos w=20u l=1u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u
XL4 b4 pg vdd vdd sg13_lv_pmos w=20u l=1u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u
XL4C iref4 pc b4 vdd sg13_lv_pmos w=20u l=1u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u
XL5 b5 pg vdd vdd sg13_lv_pmos w=20u l=1u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u
XL5C iref5 pc b5 vdd sg13_lv_pmos w=20u l=1u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u
XL6 b6 pg vdd vdd sg13_lv_pmos w=20u l=1u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u
XL6C iref_test pc b6 vdd sg13_lv_pmos w=20u l=1u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u
XL7 b7 pg vdd vdd sg13_lv_pmos w=20u l=1u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u
XL7C iref_load pc b7 vdd sg13_lv_pmos w=20u l=1u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u
XL8 b8 pg vdd vdd sg13_lv_pmos w=20u l=1u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u
XL8C vcm pc b8 vdd sg13_lv_pmos w=20u l=1u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u
XL9 b9 pg vdd vdd sg13_lv_pmos w=20u l=1u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u
XL9C vcm pc b9 vdd sg13_lv_pmos w=20u l=1u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u

* vcm stack, fed by two legs
* XV1A and XV1B copy a follower (two 3 um halves) at I_u each, so vcm - V_GS is
* the drain voltage of every tail. XRVH and XRVP set that drop to about 0.25 V at ff, 85 C and
* 1.14 V, where the stack has the least slack. The drop is half rppd and half
* rhigh, because rppd alone would starve the tails when slow and cold, and rhigh
* alone would take the V_DS that the followers need there for a flat gain. The
* second leg halves the source resistance that charges the 22 coupling networks.
XV1A_1 vcm vcm vt vss sg13_lv_nmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XV1A_2 vcm vcm vt vss sg13_lv_nmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XV1B_1 vcm vcm vt vss sg13_lv_nmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XV1B_2 vcm vcm vt vss sg13_lv_nmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XRVH vt vx vss rhigh w=4u l=6.5u
XRVP vx vss vss rppd w=1u l=6.3u
XCV vt vss cap_cmim w=80u l=80u

* wire estimates
XCW1 pg vss cparasitic c=30f
XCW2 pc vss cparasitic c=30f
XCW3 nx vss cparasitic c=10f
XCW4 ny vss cparasitic c=10f
XCW5 vcm vss cparasitic c=50f
.ends
