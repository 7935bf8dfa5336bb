model_slew: differential slew rate of both OTAs in their integrators' integration-phase load
* a template: estam/model_ota.py fills in its fields and runs it in its own folder
.include "@header@"
.include "@cells@"
.include "@int1@"

* supplies and references
vsup vsups 0 @vdd@
rsup vsups vdd 1
vvcm vcms 0 @vcm@
rvcm vcms vcm 100
vvrp vrps 0 @vrefp@
rvrp vrps vrefp 100
vvrn vrns 0 @vrefn@
rvrn vrns vrefn 100
xbias ib1 ib2 ibd ibc vdd 0 bias
xl4 ibc ibc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

* held: near plates on the summing nodes (p2) and far plates on the inputs (p1d), so a step of
* the inputs is a step of charge into the integration phase's load; bit 1, fsr 0, rst 0, cx out
vp1 p1s 0 0
vp1d p1ds 0 @vdd@
vp2 p2s 0 @vdd@
vp2d p2ds 0 0
rp1 p1s p1 200
rp1d p1ds p1d 200
rp2 p2s p2 200
rp2d p2ds p2d 200
vbit bits 0 @vdd@
vbitb bitbs 0 0
rbit bits bit 200
rbitb bitbs bitb 200
vlo los 0 0
rlo los lo 200

* first integrator (cells/int1.spice): the steps reach cs1 (0.5 pF)
va_ip a_ips 0 pwl(@pwl_ap@)
va_in a_ins 0 pwl(@pwl_an@)
ria a_ips a_inp 10
rib a_ins a_inn 10
xa a_inp a_inn vrefp vrefn vcm a_op a_on bit bitb lo lo ib1 p1 p1d p2 p2d vdd 0 int1
* second integrator (the netlist's int2): the steps of v1 reach cs2 (0.35 pF)
vb_ip b_ips 0 pwl(@pwl_bp@)
vb_in b_ins 0 pwl(@pwl_bn@)
rv1p b_ips b_v1p 10
rv1n b_ins b_v1n 10
xb b_v1p b_v1n vrefp vrefn vcm b_op b_on bit bitb lo lo lo ib2 p1 p1d p2 p2d vdd 0 b_sp b_sn b_cmc
+ b_sp b_sn b_cmc int2_brk
xcmp b_op b_on p1 q qb vdd 0 comparator
xwin b_op b_on vrefp vrefn vcm lo near ibd vdd 0 window
cwp b_op 0 30f
cwn b_on 0 30f

* fixtures: dc paths across each cf (10 mohm: 6 us with 0.6 pF, against steps of 60 ns);
* cmfb control held from a trimmed source through 1 mohm (0.5 us on its node, free in a step)
ra_fp a_op xa.sp 10meg
ra_fn a_on xa.sn 10meg
rb_fp b_op b_sp 10meg
rb_fn b_on b_sn 10meg
va_bl a_bl 0 0.7
ra_bl xa.xota.cmc a_bl 1meg
vb_bl b_bl 0 0.7
rb_bl b_cmc b_bl 1meg

.save v(a_op) v(a_on) v(xa.sp) v(xa.sn) v(b_op) v(b_on) v(b_sp) v(b_sn)
.control
set noaskquit
set num_threads=1
set wr_singlescale
set wr_vecnames
* trim both holds by bisection: output common mode at vcm (it falls as the hold rises)
let alo = 0
let ahi = @vdd@
let blo = 0
let bhi = @vdd@
repeat 30
  let am = (alo + ahi)/2
  let bm = (blo + bhi)/2
  alter @va_bl[dc] = am
  alter @vb_bl[dc] = bm
  op
  let aoc = (v(a_op) + v(a_on))/2
  let boc = (v(b_op) + v(b_on))/2
  if aoc > @vcm@
    let alo = am
  else
    let ahi = am
  end
  if boc > @vcm@
    let blo = bm
  else
    let bhi = bm
  end
end
let aerr = abs(aoc - @vcm@)
let berr = abs(boc - @vcm@)
if aerr > 1m
  echo "error: the first ota's output common mode is off vcm by" $&aerr "V at the best hold"
  quit 1
end
if berr > 1m
  echo "error: the second ota's output common mode is off vcm by" $&berr "V at the best hold"
  quit 1
end
echo info: holds $&am V and $&bm V, output cm $&aoc V and $&boc V
destroy all
tran @tstep@ @tstop@ 0 @tstep@
if length(time) < 100
  echo "error: the transient stopped early"
  quit 1
end
let vo1 = v(a_op) - v(a_on)
let vs1 = v(xa.sp) - v(xa.sn)
let vo2 = v(b_op) - v(b_on)
let vs2 = v(b_sp) - v(b_sn)
wrdata slew.dat vo1 vs1 vo2 vs2
echo info: done
quit 0
.endc
.end
