* pps_load: replica of the receiver's input transconductor pair
.subckt pps_load inp inn iref vcm vdd vss

* The receiver's first transconductor is taken as a pair of two signal units a side on a
* four-unit tail, AC-coupled to vcm like a stage. It presents that pair's gate capacitance
* and its coupling network to pps_sum, and it is fed apart from the filter's supply.

* input coupling, same as a stage
XCP gate_p inp cap_cmim w=45u l=45u
XCN gate_n inn cap_cmim w=45u l=45u
XRP gate_p vcm vss rhigh w=2.5u l=290u
XRN gate_n vcm vss rhigh w=2.5u l=290u

* tail unit diode
XMD iref iref vss vss sg13_lv_nmos w=24u l=2u ng=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u

* four-unit tail, 24u fingers to mirror exactly 4:1
XMT tail iref vss vss sg13_lv_nmos w=96u l=2u ng=4 ad=18.24p as=25.44p pd=97.52u ps=146.12u

* pair, two signal units a side
XMP1 drain_n gate_p tail vss sg13_lv_nmos w=6u l=0.5u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XMP2 drain_n gate_p tail vss sg13_lv_nmos w=6u l=0.5u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XMN1 drain_p gate_n tail vss sg13_lv_nmos w=6u l=0.5u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XMN2 drain_p gate_n tail vss sg13_lv_nmos w=6u l=0.5u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u

* loads, 0.2 V drop at two units
XRLP vdd drain_p vss rppd w=3u l=38u
XRLN vdd drain_n vss rppd w=3u l=38u

* wire estimates
XCWGP gate_p vss cparasitic c=10f
XCWGN gate_n vss cparasitic c=10f
XCWT tail vss cparasitic c=5f
XCWDP drain_p vss cparasitic c=5f
XCWDN drain_n vss cparasitic c=5f
XCWB iref vss cparasitic c=10f
* cmim bottom plate to substrate, estimate
XCBP inp vss cparasitic c=20f
XCBN inn vss cparasitic c=20f
.ends pps_load
