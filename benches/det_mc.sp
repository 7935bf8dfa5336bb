det_mc: window detector engage and release levels, and the second integrator's 50 dB clipping edges, under mismatch
* Two independent circuits of one mismatch sample, each with its own supply and references:
*   1. the window detector (engage and release levels, below);
*   2. the second integrator's OTA with its own bias cell (its 50 dB clipping edges, further down).
* The deck prints the window's figures; it writes det_mc.dat for the post script estam.det_mc,
* which finds the edges and prints clip_margin_mv = min over the sides of (|edge| - engage level),
* edge_pos_mv and edge_neg_mv.
*
* 1. Window detector.
* The window (two triggers, ladder, tap switch) driven as the second integrator drives it: v2p and
* v2n = VCM +- v2/2 from bench sources through 1 kohm each, a slow differential ramp (10 mV/us
* in v2, so the triggers' 60 ns delay moves a level by under 1 mV). lg comes from the bench
* in place of gainctl; near is loaded by the real gainctl (held in reset).
* Sequence (v2 in V):  lg = 0: 0 -> +0.6 (engage +);  lg = 1: +0.6 -> 0 (release +);
*                      lg = 0: 0 -> -0.6 (engage -);  lg = 1: -0.6 -> 0 (release -).
vsup vdds 0 {vdd}
rsup vdds vdd 1
* the window's ib from a bias cell (its detector output); the other outputs are loaded by
* consumer-like diodes
xwbias ib_1 ib_2 ib ib_c vdd 0 bias
xwl1 ib_1 ib_1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xwl2 ib_2 ib_2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xwl4 ib_c ib_c 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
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

* 2. The second integrator's OTA in its integrator, DC (the 50 dB clipping edges).
* Circuit: cell ota with Cf2 = 0.6 pF from each summing node X to the opposite output, Cs2 =
* 0.35 pF and Cd2 = 0.1 pF switched between X (p2) and VCM (p1), far plates at VCM, as in
* benches/ota_edge.sp; outputs loaded by the comparator and the two Schmitt inputs as 60 fF of kit
* MIM and 50 fF of wiring (estimates; only their DC, none, matters here). Its ib is the ib2
* output of a bias cell of its own, so the reference current is this corner's and sample's; ib1,
* ibd, ibc are left open (separate mirror outputs). The integrator's reset tg across Cf2 is left
* out: off, it only leaks, and with it Newton failed at most DC sweep points; without it, and
* with the 10 uA fixture in place of the bias cell, the edges agree with ota_edge's transient
* probe (which has it) within 4.5 mV at tt, ss_hot and ss_cold.
* Method: (a) after the window's transient, in which this section sits static, a 7.9 us
* transient of 20 clocks settles the SC CMFB; the CMFB control xc_ota.cmc and the output CM are
* read from its last two clocks. (b) Static, hold phase p1: cmc is held through a 10 Mohm bleed
* from a bench source trimmed by bisection so that the operating point has the transient's
* output CM (CM gain from cmc to the outputs about 60 dB), as benches/int2_ac.sp does. (c) A DC
* sweep of the floating source vd moves vo = v(outp) - v(outn) = 100 vd (plus 101 x the sample's
* input offset) over about -1.8 to +1.8 V in 20 mV steps, past both edges; vo, vx = v(inp) -
* v(inn) and the output CM go to det_mc.dat, and estam.measure.gain_edges finds where the
* incremental gain d(vo)/d(vx) falls to 50 dB (4 mV steps move the edges by 0.3 mV).
* Bench fixtures, not part of the circuit:
*   - the DC loop: 1 Mohm from each output, buffered by a unity VCVS, to the X across its Cf2,
*     and 10 kohm into each X from vd: a DC gain of 100. The buffers leave the OTA loaded by its
*     capacitors only, as in the integrator; the low resistances keep X stiff for Newton (with
*     100 Mohm unbuffered across Cf2, the DC sweep fell back to gmin stepping at most points);
*   - rc_bl, the bleed on cmc: 10 Mohm (winning over the off CMFB switches' leakage) while the
*     section is static, open (1e15 ohm) in the CMFB transient;
*   - vc_ibm, a 0 V source in series with ib, reads the reference current for the log;
*   - in the DC runs the window's sources are set to 0 V (it was measured before), so that its
*     static logic is at rest in the Newton iterations.
vsupc c_vdds 0 {vdd}
rsupc c_vdds c_vdd 1
vcmc c_vcms 0 {vcm}
rcmc c_vcms c_vcm 100
xc_bias c_ib1 c_ib2 c_ibd c_ibc c_vdd 0 bias
vc_ibm c_ib2 c_ib dc 0
* clocks p1, p2 and complements from bench sources through 200 ohm, 1 ns edges (the p1d/p2d
* switches share them): held in the hold phase p1 (p1 high, p2 low), except in the CMFB transient,
* where .control sets 20 clocks (p1 written as low-going pulses, so that it stays high after them)
vc_p1 c_p1s 0 dc {vdd} pulse({vdd} {vdd} 186n 1n 1n 203.625n 390.625n 20)
vc_p1b c_p1bs 0 dc 0 pulse(0 0 186n 1n 1n 203.625n 390.625n 20)
vc_p2 c_p2s 0 dc 0 pulse(0 0 195.3125n 1n 1n 185n 390.625n 20)
vc_p2b c_p2bs 0 dc {vdd} pulse({vdd} {vdd} 195.3125n 1n 1n 185n 390.625n 20)
rc_p1 c_p1s c_p1 200
rc_p1b c_p1bs c_p1b 200
rc_p2 c_p2s c_p2 200
rc_p2b c_p2bs c_p2b 200
* the OTA: outp - outn = A (inp - inn); X of side p (c_xp) feeds back from outn (c_on)
xc_ota c_xp c_xn c_op c_on c_vcm c_ib c_p1 c_p2 c_vdd 0 ota
* Cf2 = 0.6 pF, top plate on X. The integrator's reset tg across Cf2 is left out (see above).
xc_cfp c_xp c_on sky130_fd_pr__cap_mim_m3_1 w=17.32 l=17.32
xc_cfn c_xn c_op sky130_fd_pr__cap_mim_m3_1 w=17.32 l=17.32
* Cs2 = 0.35 pF and Cd2 = 0.1 pF: X plate to X in p2, to VCM in p1; far plates at VCM
xc_sap c_xp c_asp c_p2 c_p2b c_vdd 0 tg
xc_sbp c_asp c_vcm c_p1 c_p1b c_vdd 0 tg
xc_csp c_asp c_vcm sky130_fd_pr__cap_mim_m3_1 w=13.23 l=13.23
xc_dap c_xp c_adp c_p2 c_p2b c_vdd 0 tg
xc_dbp c_adp c_vcm c_p1 c_p1b c_vdd 0 tg
xc_cdp c_adp c_vcm sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xc_san c_xn c_asn c_p2 c_p2b c_vdd 0 tg
xc_sbn c_asn c_vcm c_p1 c_p1b c_vdd 0 tg
xc_csn c_asn c_vcm sky130_fd_pr__cap_mim_m3_1 w=13.23 l=13.23
xc_dan c_xn c_adn c_p2 c_p2b c_vdd 0 tg
xc_dbn c_adn c_vcm c_p1 c_p1b c_vdd 0 tg
xc_cdn c_adn c_vcm sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
* output load: comparator and two Schmitt inputs (kit MIM, 60 fF), wiring (estimate, ideal)
xc_glp c_op 0 sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
xc_gln c_on 0 sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
cc_wp c_op 0 50f
cc_wn c_on 0 50f
* DC loop (fixture, see above): buffered 1 Mohm feedback, 10 kohm from the floating source vd
ec_bp c_opb 0 c_op 0 1
ec_bn c_onb 0 c_on 0 1
rc_fp c_onb c_xp 1meg
rc_fn c_opb c_xn 1meg
vc_dm c_ina c_inb dc 0
rc_ip c_ina c_xp 10k
rc_in c_inb c_xn 10k
vc_bl c_bl 0 0.7
rc_bl xc_ota.cmc c_bl 10meg
.save v(near) v(v2p) v(v2n) v(vdd) i(vsup) i(vrp) v(xc_ota.cmc) v(c_op) v(c_on) v(c_xp) v(c_xn) i(vc_ibm)
.control
* 80 ns steps at most: 0.8 mV of ramp a step; levels within 1.1 mV of 40 ns steps, 1.7 of 10 ns
tran 10n 253u 0 80n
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
* ---- 2. the OTA's 50 dB edges (its section sat static, held in p1, in the transient above)
set vhp = "$&vh_pos_mv"
set vhn = "$&vh_neg_mv"
let vsv = @vsupc[dc]
set vs = "$&vsv"
* (a) 20 clocks settle the SC CMFB, cmc free (bleed open); read its last two clocks (7.03-7.81 us,
* indices 703-781 of a 10 ns grid) against the two before
alter rc_bl = 1e15
alter @vc_p1[pulse] = [ $vs 0 186n 1n 1n 203.625n 390.625n 20 ]
alter @vc_p1b[pulse] = [ 0 $vs 186n 1n 1n 203.625n 390.625n 20 ]
alter @vc_p2[pulse] = [ 0 $vs 195.3125n 1n 1n 185n 390.625n 20 ]
alter @vc_p2b[pulse] = [ $vs 0 195.3125n 1n 1n 185n 390.625n 20 ]
tran 10n 7.9u
linearize v(xc_ota.cmc) v(c_op) v(c_on)
let cmcv = v(xc_ota.cmc)
let vocv = (v(c_op) + v(c_on))/2
let cmcset = mean(cmcv[703,781])
let cmcprev = mean(cmcv[625,703])
let vocset = mean(vocv[703,781])
let dcmc = abs(cmcset - cmcprev)
if dcmc gt 0.5e-3
  echo "det_mc: the OTA's CMFB control moved" $&dcmc "V over the last clocks: not settled"
  quit 1
end
if vocset lt 0.5 or vocset gt 1.1
  echo "det_mc: the OTA's output common mode settled at" $&vocset "V"
  quit 1
end
set cmcs = "$&cmcset"
set dcmcs = "$&dcmc"
set vocs = "$&vocset"
* (b) DC, hold phase p1 (the sources' dc values); the window's sources to 0 V (see above); reset:
* after a transient, ngspice's dc sweep gives the bias resistor's junction diodes microamps
reset
alter @vsup[dc] = 0
alter @vrp[dc] = 0
alter @vrn[dc] = 0
alter @vcmr[dc] = 0
alter @vv2p[dc] = 0
alter @vv2n[dc] = 0
alter @vlg[dc] = 0
* cmc held through 10 Mohm from a source trimmed, by bisection, to the settled output CM
option reltol=1e-5 vntol=1e-8
alter rc_bl = 1e7
let blo = $cmcs - 0.6
let bhi = $cmcs + 0.6
set blo = "$&blo"
set bhi = "$&bhi"
repeat 22
  let bm = ($blo + $bhi)/2
  set bm = "$&bm"
  alter @vc_bl[dc] = $bm
  op
  let voc = (v(c_op) + v(c_on))/2
  if voc gt $vocs
    set blo = $bm
  else
    set bhi = $bm
  end
end
let vocerr = abs(voc - $vocs)
if vocerr gt 5e-3
  echo "det_mc: the OTA's DC operating point is off the settled output CM by" $&vocerr "V"
  quit 1
end
let ibua = i(vc_ibm)*1e6
echo "info: OTA ib" $&ibua "uA; settled cmc" $cmcs "V (moved" $dcmcs "V in the last clocks), output CM" $vocs "V; DC bleed source" $bm "V, output CM error" $&vocerr "V"
* (c) the sweep: vo = 100 vd plus 101 x the sample's offset, 20 mV steps, past both edges
dc vc_dm -18m 18m 200u
let vo = v(c_op) - v(c_on)
let vx = v(c_xp) - v(c_xn)
let voc = (v(c_op) + v(c_on))/2
let vhpos = 0*vo + $vhp
let vhneg = 0*vo + $vhn
set wr_singlescale
set wr_vecnames
wrdata det_mc.dat vo vx voc vhpos vhneg
.endc
.end
