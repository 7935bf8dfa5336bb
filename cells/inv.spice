.subckt inv a y vdd vss
* nfet l 0.18: its 0.15 bin needs 20 newton iterations a point at ff -40 c
xn y a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
* 0.3 ns edges into 8 tg pfet gates
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
.ends inv
