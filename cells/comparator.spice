* comparator: strongarm latch, sr latch on keepers
* q = 1 when inp > inn at the rise of clk; held while clk is low
.subckt comparator inp inn clk q qb vdd vss
* tail: 0.6 ns at 1 mV (tt), 1.1 ns at ss_cold, budget 20 ns
xmt tail clk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.18 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
* input pair: offset sigma 5.3 mV (budget 10); 6 fF in reset, 17 fF evaluating
xm1 di_p inp tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 nf=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
xm2 di_n inn tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 nf=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
* latch nmos; nfet l 0.18 here and below (0.15 bin: 20 newton iterations a point at ff -40 c)
xm3 om op di_p vss sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xm4 op om di_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
* latch pmos
xm5 om op vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xm6 op om vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
* precharge: 10-20 fF within a few ns
xr1 om clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xr2 op clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xr3 di_p clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xr4 di_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
* buffers: om/op never see the sr latch's state-dependent load (it gave a few mV of
* decision-dependent offset)
xa1n omi om vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.18 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
xa1p omi om vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xa2n sn omi vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xa2p sn omi vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xb1n opi op vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.18 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
xb1p opi op vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xb2n rn opi vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xb2p rn opi vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
* sr latch: keepers set and reset by single devices; no series stack, whose node floated
* beyond the rails in the nand latch
xt1 qb omi vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xt2 q sn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xt3 q opi vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xt4 qb rn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
* keepers: w/l 0.84, against 5.6 (nfet) and 13 (pfet) for set and reset
xk1n q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xk1p q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xk2n qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xk2p qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
.ends comparator
