pps_bias testbench: start-up from a 2 us supply ramp, leg currents, cascode check

.options method=gear reltol=1e-4

* supply ramp
vsup vdd 0 pwl(0 0 2u {vdd})
* mode pin, as the core's
.param narrow=0
Enarrow narrow_reg 0 vdd 0 {narrow}
Rnarrow narrow_reg narrow 1k

xbias vdd 0 iref1 iref2 iref3 iref4 iref5 iref_test iref_load vcm pc narrow pps_bias

* one tail-unit diode per leg, each behind its own ammeter
vm1 iref1 t1 0
vm2 iref2 t2 0
vm3 iref3 t3 0
vm4 iref4 t4 0
vm5 iref5 t5 0
vm6 iref_test t6 0
vm7 iref_load t7 0
XT1 t1 t1 0 0 sg13_lv_nmos w=24u l=2u ng=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u
XT2 t2 t2 0 0 sg13_lv_nmos w=24u l=2u ng=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u
XT3 t3 t3 0 0 sg13_lv_nmos w=24u l=2u ng=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u
XT4 t4 t4 0 0 sg13_lv_nmos w=24u l=2u ng=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u
XT5 t5 t5 0 0 sg13_lv_nmos w=24u l=2u ng=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u
XT6 t6 t6 0 0 sg13_lv_nmos w=24u l=2u ng=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u
XT7 t7 t7 0 0 sg13_lv_nmos w=24u l=2u ng=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u

* vcm load: 22 coupling returns (rhigh to a 3 pF cap_cmim, the cap grounded here)
XRL1 vcm g1 0 rhigh w=2.5u l=270u
XCL1 g1 0 cap_cmim w=44.7u l=44.7u
XRL2 vcm g2 0 rhigh w=2.5u l=270u
XCL2 g2 0 cap_cmim w=44.7u l=44.7u
XRL3 vcm g3 0 rhigh w=2.5u l=270u
XCL3 g3 0 cap_cmim w=44.7u l=44.7u
XRL4 vcm g4 0 rhigh w=2.5u l=270u
XCL4 g4 0 cap_cmim w=44.7u l=44.7u
XRL5 vcm g5 0 rhigh w=2.5u l=270u
XCL5 g5 0 cap_cmim w=44.7u l=44.7u
XRL6 vcm g6 0 rhigh w=2.5u l=270u
XCL6 g6 0 cap_cmim w=44.7u l=44.7u
XRL7 vcm g7 0 rhigh w=2.5u l=270u
XCL7 g7 0 cap_cmim w=44.7u l=44.7u
XRL8 vcm g8 0 rhigh w=2.5u l=270u
XCL8 g8 0 cap_cmim w=44.7u l=44.7u
XRL9 vcm g9 0 rhigh w=2.5u l=270u
XCL9 g9 0 cap_cmim w=44.7u l=44.7u
XRL10 vcm g10 0 rhigh w=2.5u l=270u
XCL10 g10 0 cap_cmim w=44.7u l=44.7u
XRL11 vcm g11 0 rhigh w=2.5u l=270u
XCL11 g11 0 cap_cmim w=44.7u l=44.7u
XRL12 vcm g12 0 rhigh w=2.5u l=270u
XCL12 g12 0 cap_cmim w=44.7u l=44.7u
XRL13 vcm g13 0 rhigh w=2.5u l=270u
XCL13 g13 0 cap_cmim w=44.7u l=44.7u
XRL14 vcm g14 0 rhigh w=2.5u l=270u
XCL14 g14 0 cap_cmim w=44.7u l=44.7u
XRL15 vcm g15 0 rhigh w=2.5u l=270u
XCL15 g15 0 cap_cmim w=44.7u l=44.7u
XRL16 vcm g16 0 rhigh w=2.5u l=270u
XCL16 g16 0 cap_cmim w=44.7u l=44.7u
XRL17 vcm g17 0 rhigh w=2.5u l=270u
XCL17 g17 0 cap_cmim w=44.7u l=44.7u
XRL18 vcm g18 0 rhigh w=2.5u l=270u
XCL18 g18 0 cap_cmim w=44.7u l=44.7u
XRL19 vcm g19 0 rhigh w=2.5u l=270u
XCL19 g19 0 cap_cmim w=44.7u l=44.7u
XRL20 vcm g20 0 rhigh w=2.5u l=270u
XCL20 g20 0 cap_cmim w=44.7u l=44.7u
XRL21 vcm g21 0 rhigh w=2.5u l=270u
XCL21 g21 0 cap_cmim w=44.7u l=44.7u
XRL22 vcm g22 0 rhigh w=2.5u l=270u
XCL22 g22 0 cap_cmim w=44.7u l=44.7u

* cascode check: a second copy on a steady supply, leg 1 into a swept pin source
vsup2 vdd2 0 {vdd}
xcheck vdd2 0 pin c2 c3 c4 c5 c6 c7 vcm2 pc2 narrow pps_bias
vpin pin 0 0.3
XC2 c2 c2 0 0 sg13_lv_nmos w=24u l=2u ng=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u
XC3 c3 c3 0 0 sg13_lv_nmos w=24u l=2u ng=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u
XC4 c4 c4 0 0 sg13_lv_nmos w=24u l=2u ng=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u
XC5 c5 c5 0 0 sg13_lv_nmos w=24u l=2u ng=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u
XC6 c6 c6 0 0 sg13_lv_nmos w=24u l=2u ng=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u
XC7 c7 c7 0 0 sg13_lv_nmos w=24u l=2u ng=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u

.control
set num_threads=1
set wr_singlescale

* supply and pin sweep on the steady copy
dc vpin 0.25 0.5 0.25 vsup2 1.14 1.26 0.12
let ileg = i(vpin)
let leg_ua_1v14_pin0v25 = ileg[0]*1e6
let leg_ua_1v14_pin0v5 = ileg[1]*1e6
let leg_ua_1v26_pin0v25 = ileg[2]*1e6
let leg_ua_1v26_pin0v5 = ileg[3]*1e6
let pin_change_pct = 100*(ileg[1]-ileg[0])/ileg[0]
let supply_change_pct = 100*(ileg[2]-ileg[0])/ileg[0]
echo "leg_ua_1v14_pin0v25 = $&leg_ua_1v14_pin0v25"
echo "leg_ua_1v14_pin0v5 = $&leg_ua_1v14_pin0v5"
echo "leg_ua_1v26_pin0v25 = $&leg_ua_1v26_pin0v25"
echo "leg_ua_1v26_pin0v5 = $&leg_ua_1v26_pin0v5"
echo "leg_pin_change_pct = $&pin_change_pct"
echo "leg_supply_change_pct = $&supply_change_pct"

* start-up transient
save i(vm1) i(vm2) i(vm3) i(vm4) i(vm5) i(vm6) i(vm7) i(vsup) v(vcm)
save @n.xbias.xps.nsg13_lv_pmos[ids] @n.xbias.xms.nsg13_lv_nmos[ids] @n.xbias.xm1.nsg13_lv_nmos[gm]
tran 10n 60u
let t_ramp = 2u
let settle = -2u
let leg_min = 1
let leg_max = 0
let k = 1
repeat 7
  let ik = i(vm$&k)
  meas tran mean_$&k avg i(vm$&k) from=55u to=60u
  let mk = mean_$&k
  let ek = abs(ik/mk - 1)
  let tl_$&k = 1
  meas tran tl_$&k when ek=0.01 cross=last
  let tk = tl_$&k - t_ramp
  if tk > settle
    let settle = tk
  end
  if mk < leg_min
    let leg_min = mk
  end
  if mk > leg_max
    let leg_max = mk
  end
  let mu = mk*1e6
  echo "leg_ua_$&k = $&mu"
  let k = k + 1
end
meas tran vcm_v avg v(vcm) from=55u to=60u
let ev = abs(v(vcm)/vcm_v - 1)
let tl_vcm = 1
meas tran tl_vcm when ev=0.01 cross=last
let vcm_settle_us = (tl_vcm - t_ramp)*1e6
meas tran idd avg i(vsup) from=55u to=60u
meas tran startup_a avg @n.xbias.xps.nsg13_lv_pmos[ids] from=55u to=60u
meas tran kick_a avg @n.xbias.xms.nsg13_lv_nmos[ids] from=55u to=60u
meas tran gm1 avg @n.xbias.xm1.nsg13_lv_nmos[gm] from=55u to=60u
let idd_ma = -idd*1e3
let startup_ua = (abs(startup_a) + abs(kick_a))*1e6
let settle_us = settle*1e6
let leg_min_ua = leg_min*1e6
let leg_spread_pct = 100*(leg_max - leg_min)/leg_min
let gm1_ms = gm1*1e3
echo "vcm_v = $&vcm_v"
echo "vcm_settle_us = $&vcm_settle_us"
echo "idd_ma = $&idd_ma"
echo "startup_ua = $&startup_ua"
echo "settle_us = $&settle_us"
echo "leg_min_ua = $&leg_min_ua"
echo "leg_spread_pct = $&leg_spread_pct"
echo "core_gm1_ms = $&gm1_ms"
.endc
.end
