* inv: local complement of a phase or control line inside the integrators and the top.
* Ports: a (in), y (out), vdd, vss.
* Sizes: each inverter drives the pfet gates of up to 8 tg cells (8 x 6/0.35 um, about 0.15 pF);
* 2/0.15 nfet and 4/0.15 pfet give edges of about 0.3 ns there, short against the 8 ns phase gap.
.subckt inv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
.ends inv
