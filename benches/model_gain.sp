model_gain: static transfer of both OTAs in their integrators, their summing nodes' capacitance, the mim units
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

* integration phase p2, held; bit 1, fsr 0, rst 0, extra capacitor out
vp1 p1s 0 0
vp1d p1ds 0 0
vp2 p2s 0 @vdd@
vp2d p2ds 0 @vdd@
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

* first integrator (cells/int1.spice), inputs at rest
ria vcms a_inp 1k
rib vcms a_inn 1k
xa a_inp a_inn vrefp vrefn vcm a_op a_on bit bitb lo lo ib1 p1 p1d p2 p2d vdd 0 int1
* second integrator (the netlist's int2, its summing nodes and cmfb control brought out), int1's
* outputs at rest, its output load
rv1p vcms b_v1p 100
rv1n vcms b_v1n 100
xb b_v1p b_v1n vrefp vrefn vcm b_op b_on bit bitb lo lo lo ib2 p1 p1d p2 p2d vdd 0 b_sp b_sn b_cmc
+ b_sp b_sn b_cmc int2_brk
xcmp b_op b_on p1 q qb vdd 0 comparator
xwin b_op b_on vrefp vrefn vcm lo near ibd vdd 0 window

* fixture (as mod_dc's edge probe): dc loop of gain 100 with buffered feedback from the output
* whose cf is on each summing node; cmfb control held from a trimmed source through 1 kohm
* one grounded sweep source drives both loops about vcm (a swept floating source fails plain
* newton at every dc point under ngbehavior=hsa)
vdm dm 0 dc 0
ea_p a_opb 0 a_op 0 1
ea_n a_onb 0 a_on 0 1
ra_fp a_opb xa.sp 1meg
ra_fn a_onb xa.sn 1meg
ea_dp a_da vcms dm 0 0.5
ea_dn a_db vcms dm 0 -0.5
ra_ip a_da xa.sp 10k
ra_in a_db xa.sn 10k
va_bl a_bl 0 0.7
ra_bl xa.xota.cmc a_bl 1k
* copies of int1's summing nodes under the names the sweeps read
ea_sp a_sp 0 xa.sp 0 1
ea_sn a_sn 0 xa.sn 0 1
eb_p b_opb 0 b_op 0 1
eb_n b_onb 0 b_on 0 1
rb_fp b_opb b_sp 1meg
rb_fn b_onb b_sn 1meg
eb_dp b_da vcms dm 0 0.5
eb_dn b_db vcms dm 0 -0.5
rb_ip b_da b_sp 10k
rb_in b_db b_sn 10k
vb_bl b_bl 0 0.7
rb_bl b_cmc b_bl 1k
* outputs held at ac ground for the summing nodes' capacitance (no effect in dc)
cga_p a_op 0 1
cga_n a_on 0 1
cgb_p b_op 0 1
cgb_n b_on 0 1
ia_x 0 xa.sp dc 0 ac 1
ia_y 0 xa.sn dc 0 ac 1 180
ib_x 0 b_sp dc 0 ac 1
ib_y 0 b_sn dc 0 ac 1 180

* one mim unit of each size, alone
@units@

.options reltol=1e-5 vntol=1e-8 abstol=1e-13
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
* summing nodes' capacitance, each side, outputs and far plates at ac ground
ac lin 3 0.5meg 1meg
let w = 2*pi*real(frequency)
let ca = imag(2/(v(xa.sp) - v(xa.sn)))/w
let cb = imag(2/(v(b_sp) - v(b_sn)))/w
@unit_lets@
wrdata caps.dat ca cb @unit_vecs@
destroy all
* static transfer: coarse beyond the linear range, fine within it
foreach r 1 2 3
  if $r eq 1
    dc vdm -0.15 -0.02 5m
    set part = lo
  end
  if $r eq 2
    dc vdm -0.02 0.02 0.5m
    set part = mid
  end
  if $r eq 3
    dc vdm 0.02 0.15 5m
    set part = hi
  end
  let vo = v(a_op) - v(a_on)
  let vs = v(a_sp) - v(a_sn)
  let voc = (v(a_op) + v(a_on))/2
  wrdata a_{$part}.dat vo vs voc
  let vo = v(b_op) - v(b_on)
  let vs = v(b_sp) - v(b_sn)
  let voc = (v(b_op) + v(b_on))/2
  wrdata b_{$part}.dat vo vs voc
  destroy all
end
echo info: done
quit 0
.endc
.end
