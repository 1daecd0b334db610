* pps_sum block testbench
.options method=gear reltol=1e-4

* supplies, one ammeter a block
vdd vdd 0 {vdd}
vsum_supply vdd vdd_sum 0
vload_supply vdd vdd_load 0

* bias, with the legs of the other blocks run into tail-unit diodes
vbias_supply vdd vdd_bias 0
* mode pin, as the core's
.param narrow=0
Enarrow narrow_reg 0 vdd_bias 0 {narrow}
Rnarrow narrow_reg narrow 1k

xbias vdd_bias 0 iref1 iref2 iref3 iref4 iref_sum iref_test iref_load vcm pc narrow pps_bias
xdummy1 iref1 iref1 0 0 sg13_lv_nmos w=24u l=2u ng=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u
xdummy2 iref2 iref2 0 0 sg13_lv_nmos w=24u l=2u ng=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u
xdummy3 iref3 iref3 0 0 sg13_lv_nmos w=24u l=2u ng=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u
xdummy4 iref4 iref4 0 0 sg13_lv_nmos w=24u l=2u ng=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u
xdummyt iref_test iref_test 0 0 sg13_lv_nmos w=24u l=2u ng=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u

* quadrature sources through 1 kOhm, desired sequence (Q leads I by 90 degrees)
vsip_i src_ip_i 0 dc 0.6 ac 0.5 0   sin(0.6 0.025 16meg 0 0 0)
vsin_i src_in_i 0 dc 0.6 ac 0.5 180 sin(0.6 0.025 16meg 0 0 180)
vsip_q src_ip_q 0 dc 0.6 ac 0.5 90  sin(0.6 0.025 16meg 0 0 90)
vsin_q src_in_q 0 dc 0.6 ac 0.5 270 sin(0.6 0.025 16meg 0 0 270)
rsip_i src_ip_i ip_i 1k
rsin_i src_in_i in_i 1k
rsip_q src_ip_q ip_q 1k
rsin_q src_in_q in_q 1k

xsum ip_i in_i ip_q in_q outp outn iref_sum vcm vdd_sum 0 narrow pps_sum
* ammeters at the load's inputs give its input capacitance
vload_inp outp load_inp 0
vload_inn outn load_inn 0
xload load_inp load_inn iref_load vcm vdd_load 0 pps_load

* output common-mode sense switches of the test mux, off-state estimate
xcmux_p outp 0 cparasitic c=20f
xcmux_n outn 0 cparasitic c=20f

.control
set num_threads=1
save vcm i(vbias_supply) outp outn ip_i in_i ip_q in_q xsum.tail_i xsum.tail_q iref_sum iref_load
+ i(vsum_supply) i(vload_supply) i(vload_inp) i(vload_inn) xload.tail xload.drain_p xload.drain_n
+ @n.xsum.xmpi.nsg13_lv_nmos[vdss] @n.xsum.xmni.nsg13_lv_nmos[vdss]
+ @n.xsum.xmpq.nsg13_lv_nmos[vdss] @n.xsum.xmnq.nsg13_lv_nmos[vdss]
+ @n.xsum.xmpi.nsg13_lv_nmos[ids] @n.xsum.xmpi.nsg13_lv_nmos[gm]
+ @n.xsum.xmti.nsg13_lv_nmos[ids] @n.xsum.xmtq.nsg13_lv_nmos[ids]
+ @n.xload.xmt.nsg13_lv_nmos[ids] @n.xsum.xmd.nsg13_lv_nmos[ids]

* operating point
op
let outp_dc = v(outp)
let outn_dc = v(outn)
let tail_vds_i = v(xsum.tail_i)
let tail_vds_q = v(xsum.tail_q)
let pair_vds_pi = v(outn) - v(xsum.tail_i)
let pair_vds_ni = v(outp) - v(xsum.tail_i)
let pair_vds_pq = v(outn) - v(xsum.tail_q)
let pair_vds_nq = v(outp) - v(xsum.tail_q)
let margin_pi = pair_vds_pi - @n.xsum.xmpi.nsg13_lv_nmos[vdss]
let margin_ni = pair_vds_ni - @n.xsum.xmni.nsg13_lv_nmos[vdss]
let margin_pq = pair_vds_pq - @n.xsum.xmpq.nsg13_lv_nmos[vdss]
let margin_nq = pair_vds_nq - @n.xsum.xmnq.nsg13_lv_nmos[vdss]
let margins = vector(4)
let margins[0] = margin_pi
let margins[1] = margin_ni
let margins[2] = margin_pq
let margins[3] = margin_nq
let pair_margin_min = vecmin(margins)
let vds_all = vector(4)
let vds_all[0] = pair_vds_pi
let vds_all[1] = pair_vds_ni
let vds_all[2] = pair_vds_pq
let vds_all[3] = pair_vds_nq
let pair_vds_min = vecmin(vds_all)
let pair_id_ua = @n.xsum.xmpi.nsg13_lv_nmos[ids] * 1e6
let pair_gm_ms = @n.xsum.xmpi.nsg13_lv_nmos[gm] * 1e3
let tail_i_ua = @n.xsum.xmti.nsg13_lv_nmos[ids] * 1e6
let tail_q_ua = @n.xsum.xmtq.nsg13_lv_nmos[ids] * 1e6
let iref_sum_v = v(iref_sum)
let idd_sum_ua = i(vsum_supply) * 1e6
let idd_load_ua = i(vload_supply) * 1e6
let load_tail_ua = @n.xload.xmt.nsg13_lv_nmos[ids] * 1e6
let load_tail_vds = v(xload.tail)
echo "outp_dc = $&outp_dc"
echo "outn_dc = $&outn_dc"
let out_offset_mv = (v(outp) - v(outn)) * 1e3
echo "out_offset_mv = $&out_offset_mv"
echo "tail_vds_i = $&tail_vds_i"
echo "tail_vds_q = $&tail_vds_q"
echo "pair_vds_min = $&pair_vds_min"
echo "pair_vds_minus_vdsat_min = $&pair_margin_min"
echo "pair_id_ua = $&pair_id_ua"
echo "pair_gm_ms = $&pair_gm_ms"
echo "tail_i_ua = $&tail_i_ua"
echo "tail_q_ua = $&tail_q_ua"
echo "iref_sum_v = $&iref_sum_v"
let vcm_v = v(vcm)
echo "vcm_v = $&vcm_v"
let idd_bias_ua = i(vbias_supply) * 1e6
echo "idd_bias_ua = $&idd_bias_ua"
echo "idd_sum_ua = $&idd_sum_ua"
let iref_sum_ua = @n.xsum.xmd.nsg13_lv_nmos[ids] * 1e6
let sum_total_ua = idd_sum_ua + iref_sum_ua
echo "iref_sum_ua = $&iref_sum_ua"
echo "sum_total_ua = $&sum_total_ua"
echo "idd_load_ua = $&idd_load_ua"
echo "load_tail_ua = $&load_tail_ua"
echo "load_tail_vds = $&load_tail_vds"
let load_drain_dc = v(xload.drain_p)
echo "load_drain_dc = $&load_drain_dc"

* I path alone
alter vsip_q acmag = 0
alter vsin_q acmag = 0
ac dec 20 100k 300meg
let gain_i = db(v(outp) - v(outn)) - db(v(ip_i) - v(in_i))
meas ac path_i_1m find gain_i at=1e6
meas ac path_i_16m find gain_i at=16e6
meas ac path_i_30m find gain_i at=30e6
let phase_i = 180 / pi * cph((v(outp) - v(outn)) / (v(ip_i) - v(in_i)))
meas ac phase_i_16m find phase_i at=16e6
set phase_i_keep = "$&phase_i_16m"

* Q path alone
alter vsip_q acmag = 0.5
alter vsin_q acmag = 0.5
alter vsip_i acmag = 0
alter vsin_i acmag = 0
ac dec 20 100k 300meg
let gain_q = db(v(outp) - v(outn)) - db(v(ip_q) - v(in_q))
meas ac path_q_1m find gain_q at=1e6
meas ac path_q_16m find gain_q at=16e6
meas ac path_q_30m find gain_q at=30e6
let phase_q = 180 / pi * cph((v(outp) - v(outn)) / (v(ip_q) - v(in_q)))
meas ac phase_q_16m find phase_q at=16e6

* A flipped Q pair changes neither sequence's sum magnitude, so the path phases are compared instead.
let path_phase_diff_16m = phase_q_16m - $phase_i_keep
echo "path_phase_diff_16m = $&path_phase_diff_16m"

* both paths, desired sequence, against the I pins
alter vsip_i acmag = 0.5
alter vsin_i acmag = 0.5
ac dec 20 100k 300meg
let gain_des = db(v(outp) - v(outn)) - db(v(ip_i) - v(in_i))
meas ac sum_desired_1m find gain_des at=1e6
meas ac sum_desired_16m find gain_des at=16e6
meas ac sum_desired_30m find gain_des at=30e6
let load_cin = imag(i(vload_inp) / v(outp)) / (2 * pi * frequency)
meas ac load_cin_16m find load_cin at=16e6
let load_cin_ff = load_cin_16m * 1e15
echo "load_cin_ff = $&load_cin_ff"

* image sequence, Q lags I
* The sum alone passes the image at the desired gain. Rejection comes from the stages.
alter vsip_q acphase = -90
alter vsin_q acphase = 90
ac dec 20 100k 300meg
let gain_img = db(v(outp) - v(outn)) - db(v(ip_i) - v(in_i))
meas ac sum_image_16m find gain_img at=16e6

* short transient, desired tones at 16 MHz, 50 mV peak differential a path
* Amplitudes come from correlation over the last eight whole periods.
tran 0.25n 1.5u 0 0.25n
let vin_diff = v(ip_i) - v(in_i)
let vout_diff = v(outp) - v(outn)
let sine = sin(2 * pi * 16e6 * time)
let cosine = cos(2 * pi * 16e6 * time)
let in_sine = vin_diff * sine
let in_cosine = vin_diff * cosine
let out_sine = vout_diff * sine
let out_cosine = vout_diff * cosine
meas tran in_s integ in_sine from=1u to=1.5u
meas tran in_c integ in_cosine from=1u to=1.5u
meas tran out_s integ out_sine from=1u to=1.5u
meas tran out_c integ out_cosine from=1u to=1.5u
meas tran idd_sum_avg avg i(vsum_supply) from=1u to=1.5u
meas tran idd_load_avg avg i(vload_supply) from=1u to=1.5u
let vin_peak = 4e6 * sqrt(in_s^2 + in_c^2)
let vout_peak = 4e6 * sqrt(out_s^2 + out_c^2)
let tran_gain_16m = db(vout_peak / vin_peak)
let idd_sum_tran_ua = idd_sum_avg * 1e6
let idd_load_tran_ua = idd_load_avg * 1e6
echo "tran_vin_peak = $&vin_peak"
echo "tran_vout_peak = $&vout_peak"
echo "tran_sum_desired_16m = $&tran_gain_16m"
echo "idd_sum_tran_ua = $&idd_sum_tran_ua"
echo "idd_load_tran_ua = $&idd_load_tran_ua"
.endc
.end
