* pps_bias: constant-gm bias, start-up, cascoded mirror tree and vcm
.subckt pps_bias vdd vss iref1 iref2 iref3 iref4 iref5 iref_test iref_load vcm pc narrow

* mode inverter
* wide is high in wide mode. It closes four NMOS switches, each shorting the narrow-mode
* segment of one resistor that sets a current or a drop. The resistor beside each switch is
* shortened by the switch's on-resistance, so wide mode keeps its old values.
XIWP wide narrow vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XIWN wide narrow vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* constant-gm core, left branch
* M1 is the signal unit at I_u, so every gm1 in the chain tracks 1/R of XRS
XP1 a1 pg vdd vdd sg13_lv_pmos w=20u l=1u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u
XP1C nx pc a1 vdd sg13_lv_pmos w=20u l=1u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u
* self-biased NMOS cascode: the drop across XRN sets the V_DS of M1 and M2
* In narrow mode I_u falls to 0.375 of wide while V_DSsat falls only about 20%, so XRNN
* keeps the drop near 0.14 V (0.16 V wide, pps_bias alone at tt).
XRN nx nn vss rppd w=1u l=19.7u
XRNN nn ny vss rppd w=1u l=28u
* 16 um for about 100 Ohm at a 0.45 V source
XSWN nn wide ny vss sg13_lv_nmos w=16u l=0.13u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
XM1C ny nx z1 vss sg13_lv_nmos w=6u l=1u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XM1 z1 ny vss vss sg13_lv_nmos w=6u l=0.5u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u

* constant-gm core, right branch (four units against the one of M1)
XP2 a2 pg vdd vdd sg13_lv_pmos w=20u l=1u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u
XP2C pg pc a2 vdd sg13_lv_pmos w=20u l=1u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u
* self-biased PMOS cascode: the drop across XRB sets the V_SD of every mirror device
* XRBN keeps the narrow drop near 0.18 V (0.20 V wide)
XRB pg pb vss rppd w=1u l=24.5u
XRBN pb pc vss rppd w=1u l=35u
XSWB pb wide pc vss sg13_lv_nmos w=16u l=0.13u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
XM2CA pc nx z2 vss sg13_lv_nmos w=6u l=1u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XM2CB pc nx z2 vss sg13_lv_nmos w=6u l=1u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XM2CC pc nx z2 vss sg13_lv_nmos w=6u l=1u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XM2CD pc nx z2 vss sg13_lv_nmos w=6u l=1u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XM2A z2 ny ns vss sg13_lv_nmos w=6u l=0.5u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XM2B z2 ny ns vss sg13_lv_nmos w=6u l=0.5u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XM2C z2 ny ns vss sg13_lv_nmos w=6u l=0.5u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XM2D z2 ny ns vss sg13_lv_nmos w=6u l=0.5u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
* gm-setting resistor: I_u = 30 uA at tt
* XRSN doubles R in narrow mode. gm1 then falls to 0.54 of wide and G = gm1 + gmb + gds to
* 0.52, so every pole about halves (stage bench, tt) and the C_H stay as drawn.
XRS ns nr vss rppd w=2u l=19.95u
XRSN nr vss vss rppd w=2u l=20u
* 40 um for about 15 Ohm, 0.6% of R, at the core's source
XSWS nr wide vss vss sg13_lv_nmos w=40u l=0.13u ng=1 ad=13.6p as=13.6p pd=80.68u ps=80.68u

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
* The drop is I_u x R, so XRVN raises R 2.2 times in narrow mode. That leaves the tails
* 68 mV over V_DSsat at the worst corner and supply (stage bench, slow_cold at 1.14 V).
XRVP vx nv vss rppd w=1u l=6.15u
XRVN nv vss vss rppd w=1u l=18u
XSWV nv wide vss vss sg13_lv_nmos w=16u l=0.13u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
XCV vt vss cap_cmim w=80u l=80u

* wire estimates
XCW1 pg vss cparasitic c=30f
XCW2 pc vss cparasitic c=30f
XCW3 nx vss cparasitic c=10f
XCW4 ny vss cparasitic c=10f
XCW5 vcm vss cparasitic c=50f
.ends
