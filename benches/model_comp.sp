model_comp: the comparator's thresholds on the second integrator's held v2, static and after a full-scale decision
* a template: estam/model_comp.py fills in the held v2 sequence and runs it in $SIGNOFF_DIR
.include "@header@"
.include "@netlist@"
.include "@root@/cells/window.spice"

* comp_kick's d slice alone: an int2 (extracted) with the window detector, the gain control, the
* comparator clocked by p1, wiring, and its own bias, supply and reference feeds; v1 and the dac
* bit from the bench, so v2 does not depend on the decisions
vsup vsrc 0 pwl(0 0 1u {vdd})
rsup vsrc vddd 1
vrp vrps 0 {vrefp}
vrn vrns 0 {vrefn}
vcm vcms 0 {vcm}
rrp vrps vrefp 100
rrn vrns vrefn 100
rcm vcms vcm 100
* phi1 as in benches/mod_dc.sp
vphi1 phi1s 0 pwl(0 0 0.5n {vdd/2} 0.75n {0.75*vdd} 1n {vdd} 1.25n {vdd} 1.5n {vdd} 2n {vdd} 3n {vdd} 186n {vdd} 187n 0 390.625n 0) r=0 td=1u
vphi2 phi2s 0 pulse(0 {vdd} {1u+195.3125n} 1n 1n 185n 390.625n)
rphi1 phi1s phi1 200
rphi2 phi2s phi2 200
vrst rsts 0 pwl(0 0 1u {vdd} 3968.75n {vdd} 3969.75n 0)
rrst rsts rst 200
vaen aens 0 0
raen aens aen 200

* the first integrator's output, about vcm, changed mid-p2: v2 steps by (7/12) v1 - y/6
vv1p v1ps vcms pwl(@v1p@)
vv1n v1ns vcms pwl(@v1n@)
rv1p v1ps v1p 1k
rv1n v1ns v1n 1k
* the dac bit y, set 5 ns after p1 rises as the comparator's would be
vbit bits 0 pwl(@bit@)
vbitb bitbs 0 pwl(@bitb@)
rbit bits bit 200
rbitb bitbs bitb 200
cbit bit 0 40f
cbitb bitb 0 40f
* what each cycle tests, read back: -1 rst, 0 full scale or start, 3 after -400 mV, 4 after
* +400 mV, 5 up, 6 down
vkind kinds 0 pwl(@kind@)
rkind kinds 0 1meg

* phases; its bit buffers take the decision
xph phi1 phi2 q qb p1 p1d p2 p2d dbit dbitb vddd 0 phases
cdbit dbit 0 0.1p
cdbitb dbitb 0 0.1p

xb ib1 ib2 ibd ibc vddd 0 bias
xl1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xl4 ibc ibc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xi2 v1p v1n vrefp vrefn vcm v2p v2n bit bitb lg rtn rst ib2 p1 p1d p2 p2d vddd 0 int2
xc v2p v2n p1 q qb vddd 0 comparator
xw v2p v2n vrefp vrefn vcm lg near ibd vddd 0 window
xg near p1 p2 aen rst lg lgb rtn rtnb gs vddd 0 gainctl
cw3 v2p 0 30f
cw4 v2n 0 30f
cw7 near 0 10f
cw8 lg 0 20f
cw9 rtn 0 20f
cgs gs 0 2f

.save v(p1) v(phi2) v(dbit) v(vddd) v(kinds) v(v2p) v(v2n) v(xc.om) v(xc.op)
.options klu
.control
* the modulator decks' tolerances (comp_kick's trap run)
option method=trap xmu=0.4 reltol=1e-3 vntol=1e-6 abstol=1e-8 chgtol=1e-14 trtol=40
tran 20n @tstop@
rusage all
let tend = time[length(time) - 1]
if tend < @tend@
  echo "error: the transient stopped at" $&tend "s"
  quit 1
end
let p1 = v(p1)
let phi2 = v(phi2)
let dbit = v(dbit)
let vddp = v(vddd)
let kind = v(kinds)
let v2d = v(v2p) - v(v2n)
let lat = v(xc.om) - v(xc.op)
set wr_singlescale
set wr_vecnames
wrdata model_comp.dat p1 phi2 dbit vddp kind v2d lat
.endc
.end
