* a small cell for the element grouping of the ripple budget
.subckt pps_stage_8m5 ip_i in_i op_i on_i vcm vdd vss
XCC_PI_1 gp_i ip_i cap_cmim w=10u l=10u
XCC_PI_2 gp_i ip_i cap_cmim w=10u l=10u
XRC_PI_1 gp_i rpi_1 vss rhigh w=2u l=55u
XRC_PI_2 rpi_1 vcm vss rhigh w=2u l=55u
XMA_PI_1 op_i gp_i sp_i vss sg13_lv_nmos w=3u l=0.5u ng=1
XMA_PI_2 op_i gp_i sp_i vss sg13_lv_nmos w=3u l=0.5u ng=1
XMA_NI_1 on_i gn_i sp_i vss sg13_lv_nmos w=3u l=0.5u ng=1
XMD_PI op_i op_i vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2
XCW op_i vss cparasitic c=15f
.ends pps_stage_8m5
