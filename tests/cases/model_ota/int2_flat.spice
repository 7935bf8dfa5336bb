* int2 as extracted (flat, units one an instance, parasitics), cut down: 3 cs2, 1 cd2, 4 cf2, 2 cx a side
.subckt int2 v1p v1n vrefp vrefn vcm v2p v2n bit bitb lg rtn rst ib p1 p1d p2 p2d vdd vss
X0 sp_n ap sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X1 sp_n ap sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X2 ap sp_n sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X3 sn_n an sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X4 sn_n an sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X5 sn_n an sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X6 sp_n dp sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X7 sn_n dn sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X8 sp v2p sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X9 sp v2p sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X10 sp v2p sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X11 sp v2p sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X12 sn v2n sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X13 sn v2n sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X14 sn v2n sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X15 sn v2n sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X16 cxsp cxop sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X17 cxsp cxop sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X18 cxsn cxon sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X19 cxsn cxon sky130_fd_pr__cap_mim_m3_1
+ l=4.85 w=4.85
X20 v2p xota_cmc sky130_fd_pr__cap_mim_m3_1 l=7 w=7
X21 vss vss sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X22 xota_fp sp xota_tail vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=10 l=1
X23 xota_fn sn xota_tail vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=10 l=1
X24 sp p2 sp_n vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=2 l=0.15
C0 sp vss 3.1e-15
C1 sp_n ap 2.5e-16
.ends int2
