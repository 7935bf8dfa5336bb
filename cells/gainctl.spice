* state at p1's fall: e <= adapt_en & near; r <= e & !(adapt_en & near); rtn = r & !p1
* hazard: rtn must rise before lg falls (1.4 ns at tt), so cx's summing plate is never left open
* minimum gates, stacks at twice the width; nfet l 0.18 (0.15 bin: 20 newton iterations a point at ff -40 c)
.subckt gainctl near p1 p2 adapt_en rst lg lgb rtn rtnb gs vdd vss
* clock: ckb = !p1, ck = p1 (both phases for the flip-flops' transmission gates)
xic1n ckb p1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xic1p ckb p1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xic2n ck ckb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xic2p ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
* reset complement for the master's NAND
xirsn rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xirsp rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
* next state: x = !(adapt_en & near), de = adapt_en & near, dr = e & x
xgxna x adapt_en gx_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xgxnb gx_x near vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xgxpa x adapt_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xgxpb x near vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xiden de x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xidep de x vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xgrna drb e gr_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xgrnb gr_x x vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xgrpa drb e vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xgrpb drb x vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xidrn dr drb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xidrp dr drb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
* flip-flop fe: master (A) open while p1 is high, slave (S) open while p1 is low,
* so e takes de at the falling edge of p1; rst forces the master's NAND high and the
* slave's NOR low (clear) whatever the clock
xfetmn de ck fea vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xfetmp de ckb fea vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xfeg1na fem fea feg1_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xfeg1nb feg1_x rstb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xfeg1pa fem fea vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xfeg1pb fem rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xfei1n feaf fem vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xfei1p feaf fem vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xfetmfn feaf ckb fea vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xfetmfp feaf ck fea vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xfetsn fem ckb fes vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xfetsp fem ck fes vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xfeg2na e fes vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xfeg2nb e rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xfeg2pa feg2_x fes vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xfeg2pb e rst feg2_x vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xfei2n fesf e vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xfei2p fesf e vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xfetsfn fesf ck fes vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xfetsfp fesf ckb fes vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
* flip-flop fr: master (A) open while p1 is high, slave (S) open while p1 is low,
* so r takes dr at the falling edge of p1; rst forces the master's NAND high and the
* slave's NOR low (clear) whatever the clock
xfrtmn dr ck fra vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xfrtmp dr ckb fra vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xfrg1na frm fra frg1_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xfrg1nb frg1_x rstb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xfrg1pa frm fra vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xfrg1pb frm rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xfri1n fraf frm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xfri1p fraf frm vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xfrtmfn fraf ckb fra vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xfrtmfp fraf ck fra vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xfrtsn frm ckb frs vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xfrtsp frm ck frs vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xfrg2na r frs vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xfrg2nb r rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xfrg2pa frg2_x frs vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xfrg2pb r rst frg2_x vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xfri2n frsf r vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xfri2p frsf r vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xfrtsfn frsf ck frs vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xfrtsfp frsf ckb frs vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
* rtn qualifier pl = !p1 & !p1dly: falls at once when p1 rises, rises only after the slow pair
* (L = 1 um) has seen p1 fall, later than r's clock-to-output delay, so rtn cannot glitch
* at the falling edge that ends a return (r going 1 -> 0 as p1 falls)
xid1n pd1 p1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xid1p pd1 p1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xid2n pdl pd1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xid2p pdl pd1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xgplna pl p1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xgplnb pl pdl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xgplpa gpl_x p1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xgplpb pl pdl gpl_x vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
* rtnb = !(r & pl), rtn its complement; drivers for the return switches
xgrtna rtn0 r grt_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xgrtnb grt_x pl vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xgrtpa rtn0 r vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xgrtpb rtn0 pl vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xirt1n rtn1 rtn0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xirt1p rtn1 rtn0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xirt2n rtnb rtn1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.18 nf=1 as=0.435 ad=0.435 ps=3.58 pd=3.58
xirt2p rtnb rtn1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
xirt3n rtn rtnb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.18 nf=1 as=0.435 ad=0.435 ps=3.58 pd=3.58
xirt3p rtn rtnb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
* lg = e through four slow inverters (L = 1 um), so that lg falls after rtn has risen at a
* release; lgb and lg drivers sized like the rtn drivers
xil1n e1 e vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xil1p e1 e vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xil2n e2 e1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xil2p e2 e1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xil3n e3 e2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xil3p e3 e2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xil4n e4 e3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xil4p e4 e3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xil5n lgb e4 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.18 nf=1 as=0.435 ad=0.435 ps=3.58 pd=3.58
xil5p lgb e4 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
xil6n lg lgb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.18 nf=1 as=0.435 ad=0.435 ps=3.58 pd=3.58
xil6p lg lgb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
* gs = e through two minimum inverters (the status flip-flop's D input)
xig1n gsb e vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xig1p gsb e vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xig2n gs gsb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xig2p gs gsb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
.ends gainctl
