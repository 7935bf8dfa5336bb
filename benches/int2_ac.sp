int2_ac: loop gains of the second integrator's OTA inside int2, integration phase p2 and hold phase p1
* a template: estam/int2_ac.py fills in its fields and runs it in $SIGNOFF_DIR
.include "@header@"
.include "@cells@"

* supplies and references (fixtures)
vsup vsups 0 @vdd@
rsup vsups vdd 1
vvcm vcms 0 @vcm@
rvcm vcms vcm 100
vvrp vrps 0 @vrefp@
rvrp vrps vrefp 100
vvrn vrns 0 @vrefn@
rvrn vrns vrefn 100
* int1's outputs at rest
rv1p vcms v1p 100
rv1n vcms v1n 100

* bias cell; the outputs int2 and the window do not take are loaded like consumers
xbias ib1 ib ibd ibc vdd 0 bias
xl1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xl4 ibc ibc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

* clocks through 200 ohm; dc = the static level of the phase analysed, pulse for the transient
vp1 p1s 0 dc 0 pulse(0 @vdd@ 0 1n 1n 185n 390.625n)
vp1d p1ds 0 dc 0 pulse(0 @vdd@ 0 1n 1n 188n 390.625n)
vp2 p2s 0 dc @vdd@ pulse(0 @vdd@ 195.3125n 1n 1n 185n 390.625n)
vp2d p2ds 0 dc @vdd@ pulse(0 @vdd@ 195.3125n 1n 1n 188n 390.625n)
rp1 p1s p1 200
rp1d p1ds p1d 200
rp2 p2s p2 200
rp2d p2ds p2d 200
* idle pattern: the bit alternates every period
vbit bits 0 dc @vdd@ pulse(0 @vdd@ 0 1n 1n 388.625n 781.25n)
vbitb bitbs 0 dc 0 pulse(@vdd@ 0 0 1n 1n 388.625n 781.25n)
rbit bits bit 200
rbitb bitbs bitb 200
* gain control at its levels in (p1, p2)
vlg lgs 0 dc @lg2@ pulse(@lg1@ @lg2@ 195.3125n 1n 1n 185n 390.625n)
vrtn rtns 0 dc @rtn2@ pulse(@rtn1@ @rtn2@ 195.3125n 1n 1n 185n 390.625n)
vrst rsts 0 0
rlg lgs lg 200
rrtn rtns rtn 200
rrst rsts rst 200

* the block under test, its summing nodes and CMFB control brought out with their gate sides
xdut v1p v1n vrefp vrefn vcm v2p v2n bit bitb lg rtn rst ib p1 p1d p2 p2d vdd 0 sp sn cmc spg sng cmg int2_brk

* output load as in the modulator: the comparator, the window's two triggers, wiring estimate
xcmp v2p v2n p1 q qb vdd 0 comparator
xwin v2p v2n vrefp vrefn vcm lg near ibd vdd 0 window
cwp v2p 0 30f
cwn v2n 0 30f

* loop breaks (Tian): series voltage from the driving net to the gates, shunt current into it
vbp spg sp dc 0 ac 0
vbn sng sn dc 0 ac 0
ibp 0 sp dc 0 ac 0
ibn 0 sn dc 0 ac 0
vbc cmg cmc dc 0 ac 0
ibc 0 cmc dc 0 ac 0

* dc points: across each cf (1 tohm = open in the transient, 10 mohm in the ac runs)
rfp sp v2p 1e12
rfn sn v2n 1e12
* cmfb control hold; 1e15 = open in the transient, 1 gohm (trimmed source) in the ac runs, so the
* common-mode loop keeps its gain down to 1 khz at every corner
vbl bl 0 0.7
rbl cmc bl 1e15

.control
set noaskquit
set wr_singlescale
set wr_vecnames
tran 0.5n 15.625u 0 20n
let cmcset = -1
let cmcprev = -1
let vocset = -1
meas tran cmcset avg v(cmc) from=14.84375u to=15.625u
meas tran cmcprev avg v(cmc) from=14.0625u to=14.84375u
let vocv = (v(v2p)+v(v2n))/2
meas tran vocset avg vocv from=14.84375u to=15.625u
let dcmc = abs(cmcset - cmcprev)
if cmcset < 0
  echo "error: the transient did not run to its end"
  quit 1
end
if dcmc > 2m
  echo "error: cmfb control not settled in the transient"
  quit 1
end
echo info: settled cmc $&cmcset V, output cm $&vocset V
set vocs = "$&vocset"
set cmcs = "$&cmcset"
alter rbl = 1e9
alter rfp = 1e7
alter rfn = 1e7
set ph = 2
while $ph >= 1
  if $ph = 2
    alter @vp1[dc] = 0
    alter @vp1d[dc] = 0
    alter @vp2[dc] = @vdd@
    alter @vp2d[dc] = @vdd@
    alter @vlg[dc] = @lg2@
    alter @vrtn[dc] = @rtn2@
    set fdv = p2_dv.dat
    set fdi = p2_di.dat
    set fcv = p2_cv.dat
    set fci = p2_ci.dat
  else
    alter @vp1[dc] = @vdd@
    alter @vp1d[dc] = @vdd@
    alter @vp2[dc] = 0
    alter @vp2d[dc] = 0
    alter @vlg[dc] = @lg1@
    alter @vrtn[dc] = @rtn1@
    set fdv = p1_dv.dat
    set fdi = p1_di.dat
    set fcv = p1_cv.dat
    set fci = p1_ci.dat
  end
  * bisection of the hold source: the ac operating point at the transient's output cm
  let blo = $cmcs - 0.6
  let bhi = $cmcs + 0.6
  set blo = "$&blo"
  set bhi = "$&bhi"
  repeat 26
    let bm = ($blo + $bhi)/2
    set bm = "$&bm"
    alter @vbl[dc] = $bm
    op
    let voc = (v(v2p)+v(v2n))/2
    if voc > $vocs
      set blo = $bm
    else
      set bhi = $bm
    end
  end
  let vocchk = abs(voc - $vocs)
  if vocchk > 20m
    echo "error: ac operating point off the settled output cm by" $&vocchk
    quit 1
  end
  let voff = v(v2p) - v(v2n)
  echo info: phase $ph hold $bm V, output cm $&voc V, differential $&voff V
  destroy all
  * differential voltage run, then current run
  alter @vbp[acmag] = 1
  alter @vbn[acmag] = 1
  alter @vbn[acphase] = 180
  ac dec 40 1k 3g
  let vdr = real(v(sp)-v(sn))
  let vdi = imag(v(sp)-v(sn))
  let vlr = real(v(spg)-v(sng))
  let vli = imag(v(spg)-v(sng))
  wrdata $fdv vdr vdi vlr vli
  alter @vbp[acmag] = 0
  alter @vbn[acmag] = 0
  alter @ibp[acmag] = 1
  alter @ibn[acmag] = 1
  alter @ibn[acphase] = 180
  ac dec 40 1k 3g
  let ilr = real(-(i(vbp)-i(vbn)))
  let ili = imag(-(i(vbp)-i(vbn)))
  wrdata $fdi ilr ili
  alter @ibp[acmag] = 0
  alter @ibn[acmag] = 0
  * common-mode voltage run, then current run
  alter @vbc[acmag] = 1
  ac dec 40 1k 3g
  let vdr = real(v(cmc))
  let vdi = imag(v(cmc))
  let vlr = real(v(cmg))
  let vli = imag(v(cmg))
  wrdata $fcv vdr vdi vlr vli
  alter @vbc[acmag] = 0
  alter @ibc[acmag] = 1
  ac dec 40 1k 3g
  let ilr = real(-i(vbc))
  let ili = imag(-i(vbc))
  wrdata $fci ilr ili
  alter @ibc[acmag] = 0
  destroy all
  let phn = $ph - 1
  set ph = "$&phn"
end
echo info: done
quit 0
.endc
.end
