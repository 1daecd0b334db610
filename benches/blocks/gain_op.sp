* gain_op: operating point of the gain, each stage's A and the sum's gm*R, schematic devices
.include benches/tb_drive.inc
.include cells/pawphase_core.sp
.options method=gear reltol=1e-4

Vdd vdd 0 dc {vdd}
Vrx vdd_rx 0 dc {vdd}

xdrv ip_i in_i ip_q in_q tb_drive
* mode pin: a register bit of the same supply domain, through the register's 1 kOhm
.param narrow=0
Enarrow narrow_reg 0 vdd 0 {narrow}
Rnarrow narrow_reg narrow 1k

xcore ip_i in_i ip_q in_q outp outn test en_ib en_cm en_vg narrow iref_load vcm vdd 0 pawphase_core
xload outp outn iref_load vcm vdd_rx 0 pps_load
Rib en_ib 0 1k
Rcm en_cm 0 1k
Rvg en_vg 0 1k
Rtest test 0 1meg

.control
set num_threads=1
op

* one output node (op_i) of each stage: the common-source halves, the low-pass follower
* halves and the high-pass follower halves on it, its diode and its bleeder
foreach stage xs1 xs2 xs3 xs4
  let gm_pair = @n.xcore.{$stage}.xma_pi_1.nsg13_lv_nmos[gm] + @n.xcore.{$stage}.xma_pi_2.nsg13_lv_nmos[gm]
  let unit = @n.xcore.{$stage}.xma_pi_1.nsg13_lv_nmos[ids] + @n.xcore.{$stage}.xma_pi_2.nsg13_lv_nmos[ids]
  let gm_diode = @n.xcore.{$stage}.xmd_pi.nsg13_lv_pmos[gm]
  let gds_nmos = @n.xcore.{$stage}.xma_pi_1.nsg13_lv_nmos[gds] + @n.xcore.{$stage}.xma_pi_2.nsg13_lv_nmos[gds]
  let gds_nmos = gds_nmos + @n.xcore.{$stage}.xml_ni_1.nsg13_lv_nmos[gds] + @n.xcore.{$stage}.xml_ni_2.nsg13_lv_nmos[gds]
  let gds_nmos = gds_nmos + @n.xcore.{$stage}.xmh_nq_1.nsg13_lv_nmos[gds] + @n.xcore.{$stage}.xmh_nq_2.nsg13_lv_nmos[gds]
  let gds_pmos = @n.xcore.{$stage}.xmd_pi.nsg13_lv_pmos[gds] + @n.xcore.{$stage}.xmb_pi.nsg13_lv_pmos[gds]
  let node_current = abs(@n.xcore.{$stage}.xmd_pi.nsg13_lv_pmos[ids]) + abs(@n.xcore.{$stage}.xmb_pi.nsg13_lv_pmos[ids])
  let diode_share = abs(@n.xcore.{$stage}.xmd_pi.nsg13_lv_pmos[ids]) / unit
  let node_units = node_current / unit
  let gds_sum = gds_nmos + gds_pmos
  let gds_share_pct = 100 * gds_sum / (gm_diode + gds_sum)
  let a_op = gm_pair / (gm_diode + gds_sum)
  let a_op_db = db(a_op)
  let unit_ua = unit * 1e6
  let gm_pair_us = gm_pair * 1e6
  let gm_diode_us = gm_diode * 1e6
  let gds_us = gds_sum * 1e6
  let feed_units = @n.xcore.{$stage}.xmtb.nsg13_lv_nmos[ids] / unit
  let bleed_ratio = @n.xcore.{$stage}.xmb_pi.nsg13_lv_pmos[ids] / @n.xcore.{$stage}.xmbr.nsg13_lv_pmos[ids]
  let bleed_vsd = abs(@n.xcore.{$stage}.xmb_pi.nsg13_lv_pmos[vds])
  let ref_vsd = abs(@n.xcore.{$stage}.xmbr.nsg13_lv_pmos[vds])
  let gds_cs = (@n.xcore.{$stage}.xma_pi_1.nsg13_lv_nmos[gds] + @n.xcore.{$stage}.xma_pi_2.nsg13_lv_nmos[gds])*1e6
  let gds_lp = (@n.xcore.{$stage}.xml_ni_1.nsg13_lv_nmos[gds] + @n.xcore.{$stage}.xml_ni_2.nsg13_lv_nmos[gds])*1e6
  let gds_hp = (@n.xcore.{$stage}.xmh_nq_1.nsg13_lv_nmos[gds] + @n.xcore.{$stage}.xmh_nq_2.nsg13_lv_nmos[gds])*1e6
  let gds_d = @n.xcore.{$stage}.xmd_pi.nsg13_lv_pmos[gds]*1e6
  let gds_b = @n.xcore.{$stage}.xmb_pi.nsg13_lv_pmos[gds]*1e6
  let vds_cs = @n.xcore.{$stage}.xma_pi_1.nsg13_lv_nmos[vds]
  let vdss_cs = @n.xcore.{$stage}.xma_pi_1.nsg13_lv_nmos[vdss]
  let gmid_n = @n.xcore.{$stage}.xma_pi_1.nsg13_lv_nmos[gm]/@n.xcore.{$stage}.xma_pi_1.nsg13_lv_nmos[ids]
  let gmid_p = @n.xcore.{$stage}.xmd_pi.nsg13_lv_pmos[gm]/abs(@n.xcore.{$stage}.xmd_pi.nsg13_lv_pmos[ids])
  echo "{$stage}_gds_cs = $&gds_cs"
  echo "{$stage}_gds_lp = $&gds_lp"
  echo "{$stage}_gds_hp = $&gds_hp"
  echo "{$stage}_gds_d = $&gds_d"
  echo "{$stage}_gds_b = $&gds_b"
  echo "{$stage}_vds_cs = $&vds_cs"
  echo "{$stage}_vdss_cs = $&vdss_cs"
  echo "{$stage}_gmid_n = $&gmid_n"
  echo "{$stage}_gmid_p = $&gmid_p"
  let copy_margin = @n.xcore.{$stage}.xmbc_1.nsg13_lv_nmos[vds] - @n.xcore.{$stage}.xmbc_1.nsg13_lv_nmos[vdss]
  let feed_margin = @n.xcore.{$stage}.xmtb.nsg13_lv_nmos[vds] - @n.xcore.{$stage}.xmtb.nsg13_lv_nmos[vdss]
  echo "{$stage}_copy_margin = $&copy_margin"
  echo "{$stage}_feed_margin = $&feed_margin"
  echo "{$stage}_feed_units = $&feed_units"
  echo "{$stage}_bleed_ratio = $&bleed_ratio"
  echo "{$stage}_bleed_vsd = $&bleed_vsd"
  echo "{$stage}_ref_vsd = $&ref_vsd"
  echo "{$stage}_unit_ua = $&unit_ua"
  echo "{$stage}_gm_pair_us = $&gm_pair_us"
  echo "{$stage}_gm_diode_us = $&gm_diode_us"
  echo "{$stage}_gds_us = $&gds_us"
  echo "{$stage}_gds_share_pct = $&gds_share_pct"
  echo "{$stage}_diode_share = $&diode_share"
  echo "{$stage}_node_units = $&node_units"
  echo "{$stage}_a = $&a_op"
  echo "{$stage}_a_db = $&a_op_db"
end

* output levels
let s1_out_v = v(xcore.s1_pi)
let s4_out_v = v(xcore.s4_pi)
echo "s1_out_v = $&s1_out_v"
echo "s4_out_v = $&s4_out_v"

* sum: one path's gm against its rppd load, whose current is both pairs' devices on outp
let gm_sum = @n.xcore.xsum.xmni.nsg13_lv_nmos[gm]
let load_current = @n.xcore.xsum.xmni.nsg13_lv_nmos[ids] + @n.xcore.xsum.xmnq.nsg13_lv_nmos[ids]
let load_r = (v(vdd) - v(outp)) / load_current
let gds_out = @n.xcore.xsum.xmni.nsg13_lv_nmos[gds] + @n.xcore.xsum.xmnq.nsg13_lv_nmos[gds]
let sum_gmr = gm_sum * load_r
let sum_gain = gm_sum / (1/load_r + gds_out)
let sum_gain_db = db(sum_gain)
let sum_gm_us = gm_sum * 1e6
let sum_load_kohm = load_r / 1e3
let sum_unit_ua = @n.xcore.xsum.xmni.nsg13_lv_nmos[ids] * 1e6
echo "sum_unit_ua = $&sum_unit_ua"
echo "sum_gm_us = $&sum_gm_us"
echo "sum_load_kohm = $&sum_load_kohm"
echo "sum_gmr = $&sum_gmr"
echo "sum_gain_db = $&sum_gain_db"
.endc
.end
