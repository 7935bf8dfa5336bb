* window: the gain-control window detector of the second integrator.
* Ports: v2p v2n (the second integrator's outputs), vrefp vrefn (1.3 V / 0.3 V references, the
*        ladder's ends), vcm (unused: the taps are set by the ladder alone, as VCM is the midpoint
*        of VREFP and VREFN), lg (0: compare with VH, 1: compare with VL), near (high while
*        either side is beyond its tap), ib (10 uA in from the bias cell), vdd vss.
* Parent cell: a deck includes cells/schmitt.spice and cells/tg.spice (leaf cells) before this.
* v2p > T and v2n > T, with T = VCM + V/2, mean v2 > V and v2 < -V: one tap serves both sides.
* Each trigger trips about 13 mV (tt; 9 at -40 C, 17 at 105 C) beyond its tap, rising or falling:
* its own hysteresis, for noise. That moves each level by about 26 mV of v2 outwards, so the
* taps sit about that far inside the nominal levels:
*   lg = 0: T = tapH = 0.3 + 35/50 = 1.00 V -> engage at 2*(1.00-0.8) + 0.026 = 0.43 V
*   lg = 1: T = tapL = 0.3 + 28/50 = 0.86 V -> release at 2*(0.86-0.8) - 0.026 = 0.09 V
* Bias: the 10 uA goes into the diode md; each trigger mirrors its 5 uA tail from it (ib line).
* Current at tt: 10 uA diode + 2 x 5 uA tails (+2.5 uA in a trigger whose input is above its
* tap) from vdd, 19 to 21.5 uA, and 3.8 uA of ladder from the references.
.subckt window v2p v2n vrefp vrefn vcm lg near ib vdd vss
* bias diode: 5/2 for 10 uA; L = 2 like the triggers' 2.5/2 tails (1:2 mirror, 5 uA each)
xmd ib ib vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
* ladder: 50 equal units of high_po 0.69 x 10 um (about 5.2 kOhm each, 262 kOhm: 3.8 uA at tt,
* 4.5 uA at ff_cold, under the 5 uA limit); equal units make the taps pure ratios:
* from vrefn, 28 units to tapL (0.86 V), 7 more to tapH (1.00 V), 15 more to vrefp. Bodies on vss.
xr1 vrefn l1 vss sky130_fd_pr__res_high_po w=0.69 l=10
xr2 l1 l2 vss sky130_fd_pr__res_high_po w=0.69 l=10
xr3 l2 l3 vss sky130_fd_pr__res_high_po w=0.69 l=10
xr4 l3 l4 vss sky130_fd_pr__res_high_po w=0.69 l=10
xr5 l4 l5 vss sky130_fd_pr__res_high_po w=0.69 l=10
xr6 l5 l6 vss sky130_fd_pr__res_high_po w=0.69 l=10
xr7 l6 l7 vss sky130_fd_pr__res_high_po w=0.69 l=10
xr8 l7 l8 vss sky130_fd_pr__res_high_po w=0.69 l=10
xr9 l8 l9 vss sky130_fd_pr__res_high_po w=0.69 l=10
xr10 l9 l10 vss sky130_fd_pr__res_high_po w=0.69 l=10
xr11 l10 l11 vss sky130_fd_pr__res_high_po w=0.69 l=10
xr12 l11 l12 vss sky130_fd_pr__res_high_po w=0.69 l=10
xr13 l12 l13 vss sky130_fd_pr__res_high_po w=0.69 l=10
xr14 l13 l14 vss sky130_fd_pr__res_high_po w=0.69 l=10
xr15 l14 l15 vss sky130_fd_pr__res_high_po w=0.69 l=10
xr16 l15 l16 vss sky130_fd_pr__res_high_po w=0.69 l=10
xr17 l16 l17 vss sky130_fd_pr__res_high_po w=0.69 l=10
xr18 l17 l18 vss sky130_fd_pr__res_high_po w=0.69 l=10
xr19 l18 l19 vss sky130_fd_pr__res_high_po w=0.69 l=10
xr20 l19 l20 vss sky130_fd_pr__res_high_po w=0.69 l=10
xr21 l20 l21 vss sky130_fd_pr__res_high_po w=0.69 l=10
xr22 l21 l22 vss sky130_fd_pr__res_high_po w=0.69 l=10
xr23 l22 l23 vss sky130_fd_pr__res_high_po w=0.69 l=10
xr24 l23 l24 vss sky130_fd_pr__res_high_po w=0.69 l=10
xr25 l24 l25 vss sky130_fd_pr__res_high_po w=0.69 l=10
xr26 l25 l26 vss sky130_fd_pr__res_high_po w=0.69 l=10
xr27 l26 l27 vss sky130_fd_pr__res_high_po w=0.69 l=10
xr28 l27 tapl vss sky130_fd_pr__res_high_po w=0.69 l=10
xr29 tapl l29 vss sky130_fd_pr__res_high_po w=0.69 l=10
xr30 l29 l30 vss sky130_fd_pr__res_high_po w=0.69 l=10
xr31 l30 l31 vss sky130_fd_pr__res_high_po w=0.69 l=10
xr32 l31 l32 vss sky130_fd_pr__res_high_po w=0.69 l=10
xr33 l32 l33 vss sky130_fd_pr__res_high_po w=0.69 l=10
xr34 l33 l34 vss sky130_fd_pr__res_high_po w=0.69 l=10
xr35 l34 taph vss sky130_fd_pr__res_high_po w=0.69 l=10
xr36 taph l36 vss sky130_fd_pr__res_high_po w=0.69 l=10
xr37 l36 l37 vss sky130_fd_pr__res_high_po w=0.69 l=10
xr38 l37 l38 vss sky130_fd_pr__res_high_po w=0.69 l=10
xr39 l38 l39 vss sky130_fd_pr__res_high_po w=0.69 l=10
xr40 l39 l40 vss sky130_fd_pr__res_high_po w=0.69 l=10
xr41 l40 l41 vss sky130_fd_pr__res_high_po w=0.69 l=10
xr42 l41 l42 vss sky130_fd_pr__res_high_po w=0.69 l=10
xr43 l42 l43 vss sky130_fd_pr__res_high_po w=0.69 l=10
xr44 l43 l44 vss sky130_fd_pr__res_high_po w=0.69 l=10
xr45 l44 l45 vss sky130_fd_pr__res_high_po w=0.69 l=10
xr46 l45 l46 vss sky130_fd_pr__res_high_po w=0.69 l=10
xr47 l46 l47 vss sky130_fd_pr__res_high_po w=0.69 l=10
xr48 l47 l48 vss sky130_fd_pr__res_high_po w=0.69 l=10
xr49 l48 l49 vss sky130_fd_pr__res_high_po w=0.69 l=10
xr50 l49 vrefp vss sky130_fd_pr__res_high_po w=0.69 l=10
* tap select: the existing tg cell; the ref node sees only gates, so the switch's
* on-resistance (kOhm) adds nothing to the tap's 60 kOhm; lgi is lg's complement
xtgh taph ref lgi lg vdd vss tg
xtgl tapl ref lg lgi vdd vss tg
xlgn lgi lg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xlgp lgi lg vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
* triggers: out high when the input is above the tap
xsp v2p ref outp ib vdd vss schmitt
xsn v2n ref outn ib vdd vss schmitt
* near = outp OR outn: a minimum NOR2 (series pfets 2x wide) and an inverter
xnrn1 nb outp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnrn2 nb outn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnrp1 np outp vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xnrp2 nb outn np vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xnin near nb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnip near nb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
.ends window
