model_det: the window detector's engage and release levels, det_mc's window part alone
* a template: estam/model_comp.py fills in its fields and runs it in $SIGNOFF_DIR
.include "@header@"
.include "@netlist@"
.include "@root@/cells/window.spice"

* as in benches/det_mc.sp: v2 ramps at 10 mV/us from bench sources through 1 kohm each; lg from
* the bench; near loaded by the real gainctl, held in reset; sequence (v2 in V):
*   lg = 0: 0 -> +0.6 (engage +);  lg = 1: +0.6 -> 0 (release +);
*   lg = 0: 0 -> -0.6 (engage -);  lg = 1: -0.6 -> 0 (release -)
vsup vdds 0 {vdd}
rsup vdds vdd 1
xwbias ib_1 ib_2 ib ib_c vdd 0 bias
xwl1 ib_1 ib_1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xwl2 ib_2 ib_2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xwl4 ib_c ib_c 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
vrp vrps 0 {vrefp}
rrp vrps vrefp 100
vrn vrns 0 {vrefn}
rrn vrns vrefn 100
vcmr vcms 0 {vcm}
rcmr vcms vcm 100
vv2p v2ps 0 pwl(0 {vcm} 2u {vcm} 62u {vcm+0.3} 65u {vcm+0.3} 125u {vcm} 128u {vcm} 188u {vcm-0.3}
+ 191u {vcm-0.3} 251u {vcm} 253u {vcm})
rv2p v2ps v2p 1k
vv2n v2ns 0 pwl(0 {vcm} 2u {vcm} 62u {vcm-0.3} 65u {vcm-0.3} 125u {vcm} 128u {vcm} 188u {vcm+0.3}
+ 191u {vcm+0.3} 251u {vcm} 253u {vcm})
rv2n v2ns v2n 1k
vlg lgs 0 pwl(0 0 63u 0 63.001u {vdd} 126u {vdd} 126.001u 0 189u 0 189.001u {vdd} 253u {vdd})
rlg lgs lg 1k
xdut v2p v2n vrefp vrefn vcm lg near ib vdd 0 window
xload near 0 0 vdd vdd lgx lgbx rtnx rtnbx gsx vdd 0 gainctl

.save v(near) v(v2p) v(v2n) v(vdd)
.control
tran 10n 253u 0 80n
rusage all
linearize v(near) v(v2p) v(v2n) v(vdd)
let near = v(near)
let v2d = v(v2p) - v(v2n)
let vddw = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata model_det.dat near v2d vddw
.endc
.end
