* phases: early p1/p2, late p1d, late-falling p2d, bit buffers; nfet l 0.18 (0.15 bin: 20 newton iterations a point at ff -40 c)
* each phase is gated by the other's late phase, so none rises before the other has fallen
.subckt phases phi1 phi2 q qb p1 p1d p2 p2d bit bitb vdd vss
* phase 1
* input inverter: a small load on the 200 ohm clock line
xi1n f1b phi1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.18 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
xi1p f1b phi1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
* gate: a1 = phi1 and not p2d (NOR of their complements); series PMOS 2 um for a balanced edge
xg1na a1 f1b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.18 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
xg1nb a1 p2d vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.18 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
xg1pa g1m f1b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xg1pb a1 p2d g1m vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
* early phase: four inverters tapering about x3 to the final 8/16 for the 0.35 pF load; final nfet
* in two 4 um fingers (one 8 um finger: twice the newton iterations at ff -40 c 1.98 v)
xc11n c1a a1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.18 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
xc11p c1a a1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xc12n c1b c1a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xc12p c1b c1a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xc13n c1c c1b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.18 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
xc13p c1c c1b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
xc14n p1 c1c vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.18 nf=2 as=2.32 ad=1.16 ps=17.16 pd=8.58
xc14p p1 c1c vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
* fall delay: 24 kohm poly into 120 fF mim, 2.4 ns at tt, 1.6-3.6 ns over the corners
* (an inverter chain spread more); receiver 1/1 gave the least spread
xd11n d1y a1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xd11p d1y a1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xr1 d1y d1z vss sky130_fd_pr__res_high_po w=0.69 l=50
xc1 d1z vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xd12n a1dly d1z vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xd12p a1dly d1z vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
* late phase: p1d rises and falls with a1dly, so the bottom plates switch after the comparator
* has decided (rising with p1, cd2's reference step moved v2 by +-15 mv at the decision)
xe10n e1a a1dly vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.18 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
xe10p e1a a1dly vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xe12n e1b e1a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xe12p e1b e1a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xe13n e1c e1b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.18 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
xe13p e1c e1b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
xe14n p1d e1c vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.18 nf=2 as=2.32 ad=1.16 ps=17.16 pd=8.58
xe14p p1d e1c vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
* phase 2, the same, but p2d = a2 or a2dly (a nor first): it rises with p2
xi2n f2b phi2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.18 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
xi2p f2b phi2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xg2na a2 f2b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.18 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
xg2nb a2 p1d vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.18 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
xg2pa g2m f2b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xg2pb a2 p1d g2m vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xc21n c2a a2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.18 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
xc21p c2a a2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xc22n c2b c2a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xc22p c2b c2a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xc23n c2c c2b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.18 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
xc23p c2c c2b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
xc24n p2 c2c vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.18 nf=2 as=2.32 ad=1.16 ps=17.16 pd=8.58
xc24p p2 c2c vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xd21n d2y a2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xd21p d2y a2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xr2 d2y d2z vss sky130_fd_pr__res_high_po w=0.69 l=50
xc2 d2z vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xd22n a2dly d2z vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xd22p a2dly d2z vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xe20na e2a a2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.18 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
xe20nb e2a a2dly vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.18 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
xe20pa e2m a2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xe20pb e2a a2dly e2m vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xe22n e2b e2a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xe22p e2b e2a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xe23n e2c e2b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.18 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
xe23p e2c e2b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
xe24n p2d e2c vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.18 nf=2 as=2.32 ad=1.16 ps=17.16 pd=8.58
xe24p p2d e2c vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
* decision buffers: two inverters, the second 2/4 for the 0.1 pF load; the first, the sr
* latch's only load, is 2/4 too: at 0.5/1 the decks' 0.4 ns step over p1's fall flipped the latch
* (ss_hot; not under gear at reltol 1e-5)
xbq1n qn q vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xbq1p qn q vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xbq2n bit qn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xbq2p bit qn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xbb1n qbn qb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xbb1p qbn qb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xbb2n bitb qbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xbb2p bitb qbn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
.ends phases
