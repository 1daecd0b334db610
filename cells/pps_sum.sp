* pps_sum: I/Q sum into shared rppd loads
.subckt pps_sum ip_i in_i ip_q in_q outp outn iref vcm vdd vss narrow

* Load length sets the per-path gain gm*R, here about +4.4 dB at 16 MHz (pps_sum_tb, tt),
* which centres the chain's gain over the grid of crossings between ss, 85 C, 1.14 V and
* ff, -20 C, 1.26 V with the four stages extracted. Retune with it (about 14% of length
* a dB). The pairs keep 0.24 V over V_DSsat at fast_hot and 1.14 V for that.
.param load_w=3u load_l=58.4u load_narrow_l=66u

* input coupling, 3.04 pF into 160 kOhm, corner 327 kHz
* Top plate faces the gate so the bottom plate's substrate capacitance sits on the driven pin.
XCIPI gate_ip_i ip_i cap_cmim w=45u l=45u
XCINI gate_in_i in_i cap_cmim w=45u l=45u
XCIPQ gate_ip_q ip_q cap_cmim w=45u l=45u
XCINQ gate_in_q in_q cap_cmim w=45u l=45u
* rhigh 2.5u x 290u is 725 um2, above the 650 um2 that keeps ripple mismatch at 0.2%
XRIPI gate_ip_i vcm vss rhigh w=3.5u l=609u
XRINI gate_in_i vcm vss rhigh w=3.5u l=609u
XRIPQ gate_ip_q vcm vss rhigh w=3.5u l=609u
XRINQ gate_in_q vcm vss rhigh w=3.5u l=609u

* tail unit diode, sinks iref and drives both tails
XMD iref iref vss vss sg13_lv_nmos w=24u l=2u ng=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u

* two-unit tails
* Keep 24u fingers. The model's current per micron rises with finger width, and a single
* 48u finger mirrors about 2.5:1 instead of 2:1.
XMTI tail_i iref vss vss sg13_lv_nmos w=48u l=2u ng=2 ad=9.12p as=16.32p pd=48.76u ps=97.36u
XMTQ tail_q iref vss vss sg13_lv_nmos w=48u l=2u ng=2 ad=9.12p as=16.32p pd=48.76u ps=97.36u

* I pair, signal units
XMPI outn gate_ip_i tail_i vss sg13_lv_nmos w=18u l=1.5u ng=1 ad=6.12p as=6.12p pd=36.68u ps=36.68u
XMNI outp gate_in_i tail_i vss sg13_lv_nmos w=18u l=1.5u ng=1 ad=6.12p as=6.12p pd=36.68u ps=36.68u

* Q pair, signal units, same polarity as I
XMPQ outn gate_ip_q tail_q vss sg13_lv_nmos w=18u l=1.5u ng=1 ad=6.12p as=6.12p pd=36.68u ps=36.68u
XMNQ outp gate_in_q tail_q vss sg13_lv_nmos w=18u l=1.5u ng=1 ad=6.12p as=6.12p pd=36.68u ps=36.68u

* shared loads, two units each
* In narrow mode gm falls to about 0.54 of wide, so a second segment more than doubles R and
* puts the narrow gain at 8 MHz near the wide gain at 16 MHz. In wide mode a PMOS switch
* shorts it, and load_l is 0.6 um short of the old 61 um to make up for the switch's 50 Ohm.
XRLP mp outp vss rppd w={load_w} l={load_l}
XRLN mn outn vss rppd w={load_w} l={load_l}
XRLPN vdd mp vss rppd w={load_w} l={load_narrow_l}
XRLNN vdd mn vss rppd w={load_w} l={load_narrow_l}
XSLP mp narrow vdd vdd sg13_lv_pmos w=40u l=0.13u ng=1 ad=13.6p as=13.6p pd=80.68u ps=80.68u
XSLN mn narrow vdd vdd sg13_lv_pmos w=40u l=0.13u ng=1 ad=13.6p as=13.6p pd=80.68u ps=80.68u

* wire estimates
XCWGPI gate_ip_i vss cparasitic c=10f
XCWGNI gate_in_i vss cparasitic c=10f
XCWGPQ gate_ip_q vss cparasitic c=10f
XCWGNQ gate_in_q vss cparasitic c=10f
XCWTI tail_i vss cparasitic c=5f
XCWTQ tail_q vss cparasitic c=5f
XCWOP outp vss cparasitic c=15f
XCWON outn vss cparasitic c=15f
XCWB iref vss cparasitic c=10f
* cmim bottom plate to substrate, estimate (the kit's model leaves it to extraction)
XCBPI ip_i vss cparasitic c=20f
XCBNI in_i vss cparasitic c=20f
XCBPQ ip_q vss cparasitic c=20f
XCBNQ in_q vss cparasitic c=20f
.ends pps_sum
