* noise_check: thermal noise of the kit's resistors and fully-on switches against 4kT Re(Z)
* Each part sits alone on its own node, fed by a noiseless current source, so its output noise
* must equal 4kT times the real part of the node's impedance. Sizes and levels are the design's,
* the levels those of the whole circuit at tt.

* absolute temperature, read back from the simulator
Btk tk 0 V=temper+273.15
Vdd vdd 0 dc {vdd}

* stage coupling rhigh, six 55 um segments as drawn, no DC
Irhigh_stage 0 a_rhigh_stage dc 0 ac 1
XRS1 a_rhigh_stage rs1 0 rhigh w=2u l=55u
XRS2 rs1 rs2 0 rhigh w=2u l=55u
XRS3 rs2 rs3 0 rhigh w=2u l=55u
XRS4 rs3 rs4 0 rhigh w=2u l=55u
XRS5 rs4 rs5 0 rhigh w=2u l=55u
XRS6 rs5 0 0 rhigh w=2u l=55u

* sum coupling rhigh, no DC
Irhigh_sum 0 a_rhigh_sum dc 0 ac 1
XRSUM a_rhigh_sum 0 0 rhigh w=2.5u l=290u

* sum load rppd from vdd, at its two units of current
Irppd_load a_rppd_load 0 dc 60u ac 1 180
XRLOAD vdd a_rppd_load 0 rppd w=3u l=60.4u

* bias core's gm-setting rppd at one unit
Irppd_core 0 a_rppd_core dc 30u ac 1
XRCORE a_rppd_core 0 0 rppd w=2u l=19.95u

* wide-mode switches at their sources' levels, no DC through them
Isw_gm 0 a_sw_gm dc 0 ac 1
XSWS a_sw_gm vdd 0 0 sg13_lv_nmos w=40u l=0.13u ng=1 ad=13.6p as=13.6p pd=80.68u ps=80.68u
Isw_cascode 0 a_sw_cascode dc 0 ac 1
Vsw_cascode s_sw_cascode 0 dc 0.4
XSWN a_sw_cascode vdd s_sw_cascode 0 sg13_lv_nmos w=16u l=0.13u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
Isw_mirror 0 a_sw_mirror dc 0 ac 1
Vsw_mirror s_sw_mirror 0 dc 0.43
XSWB a_sw_mirror vdd s_sw_mirror 0 sg13_lv_nmos w=16u l=0.13u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
Isw_vcm 0 a_sw_vcm dc 0 ac 1
XSWV a_sw_vcm vdd 0 0 sg13_lv_nmos w=16u l=0.13u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
Isw_sum_load 0 a_sw_sum_load dc 0 ac 1
XSLP a_sw_sum_load 0 vdd vdd sg13_lv_pmos w=40u l=0.13u ng=1 ad=13.6p as=13.6p pd=80.68u ps=80.68u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let tk = v(tk)

* every node's impedance from one sweep, since the parts do not touch
ac lin 6 1e6 26e6
let z_rhigh_stage = real(v(a_rhigh_stage))
let z_rhigh_sum = real(v(a_rhigh_sum))
let z_rppd_load = real(v(a_rppd_load))
let z_rppd_core = real(v(a_rppd_core))
let z_sw_gm = real(v(a_sw_gm))
let z_sw_cascode = real(v(a_sw_cascode))
let z_sw_mirror = real(v(a_sw_mirror))
let z_sw_vcm = real(v(a_sw_vcm))
let z_sw_sum_load = real(v(a_sw_sum_load))
let tk = op1.tk + 0 * real(frequency)

* one noise run a part, its density copied beside the impedance
set plotnum = 1
foreach part rhigh_stage rhigh_sum rppd_load rppd_core sw_gm sw_cascode sw_mirror sw_vcm sw_sum_load
  noise v(a_$part) i$part lin 6 1e6 26e6
  setplot ac1
  let n_$part = noise{$plotnum}.onoise_spectrum
  let next = $plotnum + 2
  set plotnum = "$&next"
end
wrdata noise_check.dat tk z_rhigh_stage n_rhigh_stage z_rhigh_sum n_rhigh_sum z_rppd_load n_rppd_load z_rppd_core n_rppd_core z_sw_gm n_sw_gm z_sw_cascode n_sw_cascode z_sw_mirror n_sw_mirror z_sw_vcm n_sw_vcm z_sw_sum_load n_sw_sum_load
.endc
.end
