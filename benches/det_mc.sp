det_mc: window detector engage and release levels under mismatch
* The window (two triggers, ladder, tap switch) driven as the second integrator drives it: v2p and
* v2n = VCM +- v2/2 from bench sources through 1 kohm each, a slow differential ramp (10 mV/us
* in v2, so the triggers' 60 ns delay moves a level by under 1 mV). lg comes from the bench
* in place of gainctl; near is loaded by the real gainctl (held in reset).
* Sequence (v2 in V):  lg = 0: 0 -> +0.6 (engage +);  lg = 1: +0.6 -> 0 (release +);
*                      lg = 0: 0 -> -0.6 (engage -);  lg = 1: -0.6 -> 0 (release -).
vsup vdds 0 {vdd}
rsup vdds vdd 1
* bias fixture until the bias cell exists: 10 uA from {vdd} with 10 Mohm in parallel
ibias vdd ib 10u
rbias vdd ib 10meg
* references through 100 ohm, no bench capacitor
vrp vrps 0 {vrefp}
rrp vrps vrefp 100
vrn vrns 0 {vrefn}
rrn vrns vrefn 100
vcmr vcms 0 {vcm}
rcmr vcms vcm 100
* differential ramp around {vcm}
vv2p v2ps 0 pwl(0 {vcm} 2u {vcm} 62u {vcm+0.3} 65u {vcm+0.3} 125u {vcm} 128u {vcm} 188u {vcm-0.3}
+ 191u {vcm-0.3} 251u {vcm} 253u {vcm})
rv2p v2ps v2p 1k
vv2n v2ns 0 pwl(0 {vcm} 2u {vcm} 62u {vcm-0.3} 65u {vcm-0.3} 125u {vcm} 128u {vcm} 188u {vcm+0.3}
+ 191u {vcm+0.3} 251u {vcm} 253u {vcm})
rv2n v2ns v2n 1k
* lg: VH while v2 grows, VL while it shrinks (1 ns edges, 1 kohm)
vlg lgs 0 pwl(0 0 63u 0 63.001u {vdd} 126u {vdd} 126.001u 0 189u 0 189.001u {vdd} 253u {vdd})
rlg lgs lg 1k
.include $ROOT/cells/window.spice
xdut v2p v2n vrefp vrefn vcm lg near ib vdd 0 window
* next stage: gainctl's near input (clock low, held in reset)
xload near 0 0 vdd vdd lgx lgbx rtnx rtnbx gsx vdd 0 gainctl
.save v(near) v(v2p) v(v2n) v(vdd) i(vsup) i(vrp)
.control
tran 10n 253u
* uniform 10 ns grid: levels are read by index, so that no intermediate value is printed
linearize v(near) v(v2p) v(v2n) v(vdd) vsup#branch vrp#branch
let dt = 10e-9
let vddv = v(vdd)[100]
let th = vddv/2
let v2d = v(v2p) - v(v2n)
let nearv = v(near)
* near must be low at the start and after each release, high after each switch to VL
let bad = (nearv[190] gt th) + (nearv[6490] lt th) + (nearv[12790] gt th) + (nearv[19090] lt th) + (nearv[25290] gt th)
if bad gt 0
  echo "det_mc: near in the wrong state between ramps"
  quit 1
end
* one clean crossing of vdd/2 per ramp: below before index i, above from i on (or the reverse)
let vh_pos_mv = -1
let vl_pos_mv = -1
let vh_neg_mv = -1
let vl_neg_mv = -1
let seg = 0
foreach n1 200 6500 12800 19100
  let n2 = $n1 + 6000
  let q = nearv[$n1,n2] gt th
  let cnt = mean(q)*length(q)
  let dir = 1 - 2*(seg % 2)
  if dir gt 0
    let i = n2 - cnt + 1
    let ok = (vecmax(nearv[$n1,i-1]) lt th)*(vecmin(nearv[i,n2]) gt th)
  else
    let i = $n1 + cnt
    let ok = (vecmin(nearv[$n1,i-1]) gt th)*(vecmax(nearv[i,n2]) lt th)
  end
  if cnt lt 1 or cnt gt 5999 or ok eq 0
    echo "det_mc: no single clean crossing of near in ramp" $&seg
    quit 1
  end
  let f = (th - nearv[i-1])/(nearv[i] - nearv[i-1])
  let lev = abs(v2d[i-1] + f*(v2d[i] - v2d[i-1]))*1000
  if seg eq 0
    let vh_pos_mv = lev
  end
  if seg eq 1
    let vl_pos_mv = lev
  end
  if seg eq 2
    let vh_neg_mv = lev
  end
  if seg eq 3
    let vl_neg_mv = lev
  end
  let seg = seg + 1
end
if vh_pos_mv lt 0 or vl_pos_mv lt 0 or vh_neg_mv lt 0 or vl_neg_mv lt 0
  echo "det_mc: a level was not measured"
  quit 1
end
let vh_mv = vh_pos_mv
if vh_neg_mv gt vh_mv
  let vh_mv = vh_neg_mv
end
let hyst_mv = vh_pos_mv - vl_pos_mv
if vh_neg_mv - vl_neg_mv lt hyst_mv
  let hyst_mv = vh_neg_mv - vl_neg_mv
end
* currents at rest (v2 = 0, lg = 0): the supply pin (with the 10 uA bias) and the ladder
let idd_ua = -mean(vsup#branch[50,190])*1e6
let iladder_ua = -mean(vrp#branch[50,190])*1e6
echo "vh_pos_mv =" $&vh_pos_mv
echo "vh_neg_mv =" $&vh_neg_mv
echo "vl_pos_mv =" $&vl_pos_mv
echo "vl_neg_mv =" $&vl_neg_mv
echo "vh_mv =" $&vh_mv
echo "hyst_mv =" $&hyst_mv
echo "idd_ua =" $&idd_ua
echo "iladder_ua =" $&iladder_ua
.endc
.end
