pps_testmux testbench: tail replica current, output common mode and diode-gate readings

.options method=gear reltol=1e-4

vsup vdd 0 {vdd}
* the mux has its own supply source so its current can be read alone
vsupm vddm 0 {vdd}

* bias, one leg into the mux through an ammeter
* mode pin, as the core's
.param narrow=0
Enarrow narrow_reg 0 vdd 0 {narrow}
Rnarrow narrow_reg narrow 1k

xbias vdd 0 iref1 iref2 iref3 iref4 iref5 iref_bias iref_load vcm pc narrow pps_bias
vmi iref_bias iref_test 0
XD2 iref2 iref2 0 0 sg13_lv_nmos w=24u l=2u ng=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u
XD3 iref3 iref3 0 0 sg13_lv_nmos w=24u l=2u ng=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u
XD4 iref4 iref4 0 0 sg13_lv_nmos w=24u l=2u ng=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u
XD5 iref5 iref5 0 0 sg13_lv_nmos w=24u l=2u ng=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u
XD7 iref_load iref_load 0 0 sg13_lv_nmos w=24u l=2u ng=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u

* reference: a stage's follower tail fed from leg 1, follower gate on vcm,
* follower drain held at a stage output's DC level (bench source, vdd - 0.6 V)
XRD iref1 iref1 0 0 sg13_lv_nmos w=24u l=2u ng=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u
XRT ref_tail iref1 0 0 sg13_lv_nmos w=24u l=2u ng=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u
XRF ref_drain vcm ref_tail 0 sg13_lv_nmos w=6u l=0.5u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
vmf fout ref_drain 0
vfout fout 0 {vdd-0.6}

* bench models of the tapped nodes: outp and outn as rppd-like loads with
* unequal sink currents (common mode about vdd - 0.2 V), vg and its three
* dummies as 2 kOhm Thevenin sources at about vdd - 0.6 V
rop vdd outp 6.7k
ion outp 0 27u
ron vdd outn 6.7k
ionn outn 0 33u
rvg vdd vg 2k
ivg vg 0 300u
rvgd vdd vgd 2k
ivgd vgd 0 300u
rvgpq vdd vgd_pq 2k
ivgpq vgd_pq 0 300u
rvgnq vdd vgd_nq 2k
ivgnq vgd_nq 0 300u
XCP outp 0 cparasitic c=20f
XCN outn 0 cparasitic c=20f

* enables through 1 kOhm, 1 ns edges, one at a time
ven_ib sib 0 pwl(0 0 5u 0 5.001u {vdd} 15u {vdd} 15.001u 0)
ven_cm scm 0 pwl(0 0 17u 0 17.001u {vdd} 25u {vdd} 25.001u 0)
ven_vg svg 0 pwl(0 0 27u 0 27.001u {vdd} 35u {vdd} 35.001u 0)
rib sib en_ib 1k
rcm scm en_cm 1k
rvgs svg en_vg 1k

xmux test en_ib en_cm en_vg vg vgd vgd_pq vgd_nq outp outn iref_test pc vcm vddm 0 pps_testmux

* tester: pin held at 0.3 V during the current reading, 1 MOhm otherwise
vmt tnode test 0
rread tnode 0 1meg
vhold hold 0 0.3
shold tnode hold hctl 0 swhold
vhctl hctl 0 pwl(0 0 4.9u 0 4.901u 1 15.5u 1 15.501u 0)
.model swhold sw vt=0.5 vh=0.1 ron=1 roff=1e12

.control
set num_threads=1
save i(vsupm) i(vmi) i(vmt) i(vmf) v(test) v(outp) v(outn) v(vg) v(vgd) v(vcm) v(ref_tail) v(xmux.rt) v(xmux.cd) v(xmux.tg)
save @n.xmux.xcc_1.nsg13_lv_nmos[vds] @n.xmux.xcc_1.nsg13_lv_nmos[vdss]
save @n.xmux.xpm.nsg13_lv_pmos[vds] @n.xmux.xpm.nsg13_lv_pmos[vdss]
save @n.xmux.xpmca.nsg13_lv_pmos[vds] @n.xmux.xpmca.nsg13_lv_pmos[vdss]
save @n.xmux.xpo.nsg13_lv_pmos[vds] @n.xmux.xpo.nsg13_lv_pmos[vdss]
save @n.xmux.xpoca.nsg13_lv_pmos[vds] @n.xmux.xpoca.nsg13_lv_pmos[vdss]
tran 5n 40u

* normal operation
meas tran idd_off avg i(vsupm) from=2u to=4u
meas tran iref_off avg i(vmi) from=2u to=4u
let off_ua = (abs(idd_off) + abs(iref_off))*1e6
echo "mux_off_ua = $&off_ua"

* tail replica, its current sourced out of the pin
meas tran itest avg i(vmt) from=12u to=15u
meas tran itail avg i(vmf) from=12u to=15u
meas tran vrt avg v(xmux.rt) from=12u to=15u
meas tran vref avg v(ref_tail) from=12u to=15u
meas tran vrd avg v(xmux.cd) from=12u to=15u
let test_ua = -itest*1e6
let tail_ua = itail*1e6
let error_pct = 100*(-itest - itail)/itail
let error_ideal_pct = 100*(-itest - 30u)/30u
let drain_offset_mv = (vrt - vref)*1e3
let copy_vds_mv = (vrd - vrt)*1e3
let ref_tail_v = vref
echo "test_ua = $&test_ua"
echo "tail_ua = $&tail_ua"
echo "error_pct = $&error_pct"
echo "error_ideal_pct = $&error_ideal_pct"
echo "drain_offset_mv = $&drain_offset_mv"
echo "copy_vds_mv = $&copy_vds_mv"
echo "ref_tail_v = $&ref_tail_v"

* replica stack margins, V_DS over V_DSsat
let vds_copy = abs(@n.xmux.xcc_1.nsg13_lv_nmos[vds])
let vdss_copy = abs(@n.xmux.xcc_1.nsg13_lv_nmos[vdss])
meas tran copy_vds avg vds_copy from=12u to=15u
meas tran copy_vdss avg vdss_copy from=12u to=15u
let copy_margin_v = copy_vds - copy_vdss
echo "copy_margin_v = $&copy_margin_v"
let vds_mirror_in = abs(@n.xmux.xpm.nsg13_lv_pmos[vds])
let vdss_mirror_in = abs(@n.xmux.xpm.nsg13_lv_pmos[vdss])
meas tran mirror_in_vds avg vds_mirror_in from=12u to=15u
meas tran mirror_in_vdss avg vdss_mirror_in from=12u to=15u
let mirror_in_margin_v = mirror_in_vds - mirror_in_vdss
echo "mirror_in_margin_v = $&mirror_in_margin_v"
let vds_mirror_in_cascode = abs(@n.xmux.xpmca.nsg13_lv_pmos[vds])
let vdss_mirror_in_cascode = abs(@n.xmux.xpmca.nsg13_lv_pmos[vdss])
meas tran mirror_in_cascode_vds avg vds_mirror_in_cascode from=12u to=15u
meas tran mirror_in_cascode_vdss avg vdss_mirror_in_cascode from=12u to=15u
let mirror_in_cascode_margin_v = mirror_in_cascode_vds - mirror_in_cascode_vdss
echo "mirror_in_cascode_margin_v = $&mirror_in_cascode_margin_v"
let vds_mirror_out = abs(@n.xmux.xpo.nsg13_lv_pmos[vds])
let vdss_mirror_out = abs(@n.xmux.xpo.nsg13_lv_pmos[vdss])
meas tran mirror_out_vds avg vds_mirror_out from=12u to=15u
meas tran mirror_out_vdss avg vdss_mirror_out from=12u to=15u
let mirror_out_margin_v = mirror_out_vds - mirror_out_vdss
echo "mirror_out_margin_v = $&mirror_out_margin_v"
let vds_mirror_out_cascode = abs(@n.xmux.xpoca.nsg13_lv_pmos[vds])
let vdss_mirror_out_cascode = abs(@n.xmux.xpoca.nsg13_lv_pmos[vdss])
meas tran mirror_out_cascode_vds avg vds_mirror_out_cascode from=12u to=15u
meas tran mirror_out_cascode_vdss avg vdss_mirror_out_cascode from=12u to=15u
let mirror_out_cascode_margin_v = mirror_out_cascode_vds - mirror_out_cascode_vdss
echo "mirror_out_cascode_margin_v = $&mirror_out_cascode_margin_v"

* output common mode
meas tran vcm_read avg v(test) from=22u to=25u
meas tran vop avg v(outp) from=22u to=25u
meas tran von avg v(outn) from=22u to=25u
let cm_v = (vop + von)/2
let cm_error_pct = 100*(vcm_read - cm_v)/cm_v
echo "cm_read_v = $&vcm_read"
echo "cm_v = $&cm_v"
echo "cm_error_pct = $&cm_error_pct"

* diode gate
meas tran vg_read avg v(test) from=32u to=35u
meas tran vg_v avg v(vg) from=32u to=35u
meas tran vgd_v avg v(vgd) from=32u to=35u
let vg_error_pct = 100*(vg_read - vg_v)/vg_v
echo "vg_read_v = $&vg_read"
echo "vg_v = $&vg_v"
echo "vgd_v = $&vgd_v"
echo "vg_error_pct = $&vg_error_pct"
.endc
.end
