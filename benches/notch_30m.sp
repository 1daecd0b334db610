* pawphase notch bench: the 30 MHz stage alone, image rejection at its own null

* The configuration lists only the drawn stage, so the bias and the load come in here.
.include cells/pps_bias.sp
.include cells/pps_sum.sp
.options method=gear reltol=1e-4

VDD vdd 0 {vdd}
VDDS vdds 0 {vdd}

* bias: leg 1 to the stage, leg 2 to its load, the rest into tail-unit diodes
* pc is left open here, because only the test mux takes it
XB vdd 0 iref_stage iref_next u3 u4 u5 u6 u7 vcm pc 0 pps_bias
XMU3 u3 u3 0 0 sg13_lv_nmos w=24u l=2u ng=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u
XMU4 u4 u4 0 0 sg13_lv_nmos w=24u l=2u ng=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u
XMU5 u5 u5 0 0 sg13_lv_nmos w=24u l=2u ng=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u
XMU6 u6 u6 0 0 sg13_lv_nmos w=24u l=2u ng=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u
XMU7 u7 u7 0 0 sg13_lv_nmos w=24u l=2u ng=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u

* quadrature sources through 1 kOhm, image sequence first (Q lags I)
VSIP sip 0 dc 0.6 ac 0.5 0
VSIN sin 0 dc 0.6 ac 0.5 180
VSQP sqp 0 dc 0.6 ac 0.5 -90
VSQN sqn 0 dc 0.6 ac 0.5 90
RSIP sip ip_i 1k
RSIN sin in_i 1k
RSQP sqp ip_q 1k
RSQN sqn in_q 1k

* stage under test, own supply source for its current
XDUT ip_i in_i ip_q in_q op_i on_i op_q on_q iref_stage vcm vdds 0 pps_stage_30m

* the sum's input as the load
XNEXT op_i on_i op_q on_q outp outn iref_next vcm vdd 0 0 pps_sum

.control
set num_threads=1
save ip_i in_i ip_q in_q op_i on_i op_q on_q vcm i(vdds)

op
let vcm_v = v(vcm)
let out_dc_v = v(op_i)
let stage_idd_ma = -i(vdds)*1e3
echo "vcm_v = $&vcm_v"
echo "out_dc_v = $&out_dc_v"
echo "stage_idd_ma = $&stage_idd_ma"

* image sweep
ac dec 200 1e6 100e6
let image_i = v(op_i) - v(on_i)
let image_in = v(ip_i) - v(in_i)

* desired sweep, Q leads I
alter vsqp acphase = 90
alter vsqn acphase = -90
ac dec 200 1e6 100e6
let desired_i = v(op_i) - v(on_i)
let desired_q = v(op_q) - v(on_q)
let desired_in = v(ip_i) - v(in_i)
let irr_i = db(mag(desired_i)/mag(ac1.image_i))
let desired_gain = db(mag(desired_i)/mag(desired_in))
let image_gain = db(mag(ac1.image_i)/mag(ac1.image_in))
let q_lead = 180/pi*cph(desired_q/desired_i)

* best rejection, 1 to 100 MHz
* Every figure starts at an impossible value, because a measure that does not fire keeps it.
let irr_best_db = -999
let irr_best_hz = -1
let desired_db = -999
let image_db = 999
let q_lead_deg = -999
let irr_30mhz_db = -999
meas ac irr_best_db max irr_i from=1e6 to=100e6
meas ac irr_best_hz max_at irr_i from=1e6 to=100e6
meas ac irr_30mhz_db find irr_i at=30e6
if irr_best_hz > 0
  meas ac desired_db find desired_gain at=$&irr_best_hz
  meas ac image_db find image_gain at=$&irr_best_hz
  meas ac q_lead_deg find q_lead at=$&irr_best_hz
end

* A figure left at its start value voids the row instead of reading as a result.
if desired_db < -900 | image_db > 900 | q_lead_deg < -900
  let irr_best_db = -999
end
let irr_best_mhz = irr_best_hz/1e6
echo "irr_best_db = $&irr_best_db"
echo "irr_best_mhz = $&irr_best_mhz"
echo "desired_db = $&desired_db"
echo "image_db = $&image_db"
echo "q_lead_deg = $&q_lead_deg"
echo "irr_30mhz_db = $&irr_30mhz_db"
.endc
.end
