* int1 cut down: units of 11.03 um, cf by m
.subckt int1 inp inn vrefp vrefn vcm v1p v1n bit bitb fsr rst ib p1 p1d p2 p2d vdd vss
xcsap sp_n ap sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=1
xcsbp sp_nb a2p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=1
xcdp sp_n dp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=1
xcfp sp v1p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=7
xcsan sn_n an sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=1
xcsbn sn_nb a2n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=1
xcdn sn_n dn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=1
xcfn sn v1n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=7
xs16 sp_n sp p2 p2b vdd vss tg
xota sn sp v1p v1n vcm ib p1 p2 vdd vss ota1
cw1 sp vss 20f
.ends int1
