.subckt bias ib1 ib2 ibd ibc vdd vss
* pmos mirror, all alike: 16/4, about 0.3 v overdrive, saturated down to vsd 0.72 v
xm3 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xm4 nb pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
* nmos pair: unit 4/2 and four units (k = 4), l = 2 for matching
xm1 nb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm2a pb nb nr vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm2b pb nb nr vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm2c pb nb nr vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm2d pb nb nr vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
* n+ diffusion, not poly (+0.14 %/k, +-10 %): ib holds at hot, low r; wide against cd error; l sets 9.93 ua
xr1 nr vss vss sky130_fd_pr__res_generic_nd w=1.41 l=102
* outputs: copies of xm3, 10 ua each
xmo1 ib1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xmo2 ib2 pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xmod ibd pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xmoc ibc pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
* start-up
* weak pull-up, always on: 0.3-1 ua
xms3 sx vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* sense: a unit copy of xm1 overrides the pull-up once running
xms2 sx nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
* injection: pulls pb low while the core is off
xms1 pb sx vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
.ends bias
