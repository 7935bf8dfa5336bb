mod_dc: the whole modulator on transistors at a DC input, from a supply ramp
.include $ROOT/cells/int1.spice
.include $ROOT/cells/window.spice
.include $ROOT/cells/estam.spice

* two circuits in one deck: the modulator's feeds are dc 0 (dead in the op and dc runs), the
* edge probe's feeds have a transient value of 0 (dead in the transient)

* modulator feeds
vsup vsrc 0 dc 0 pwl(0 0 1u {vdd})
rsup vsrc vddp 1
vrp vrps 0 dc 0 pwl(0 {vrefp} 1 {vrefp})
rrp vrps vrefp 100
vrn vrns 0 dc 0 pwl(0 {vrefn} 1 {vrefn})
rrn vrns vrefn 100
vcm vcms 0 dc 0 pwl(0 {vcm} 1 {vcm})
rcm vcms vcm 100
* input: +-0.5 V (fsr 0) or +-1.0 V (fsr 1) full scale about vcm
vip inps 0 dc 0 pwl(0 {vcm + vin_fs*0.25*(1+fsr)} 1 {vcm + vin_fs*0.25*(1+fsr)})
vin inns 0 dc 0 pwl(0 {vcm - vin_fs*0.25*(1+fsr)} 1 {vcm - vin_fs*0.25*(1+fsr)})
rip inps inp 1k
rin inns inn 1k
* phi1 as the pulse it was, with corners at 0.5 and 0.75 ns on its rise and at 1.25, 1.5, 2
* and 3 ns on its top: each restarts fine steps over p1's edge, the latch's regeneration and
* p1d's rise (a 1.2 ns step after it flipped the decided latch)
vphi1 phi1s 0 dc 0 pwl(0 0 0.5n {vdd/2} 0.75n {0.75*vdd} 1n {vdd} 1.25n {vdd} 1.5n {vdd} 2n {vdd} 3n {vdd} 186n {vdd} 187n 0 390.625n 0) r=0 td=1u
vphi2 phi2s 0 dc 0 pulse(0 {vdd} {1u+195.3125n} 1n 1n 185n 390.625n)
rphi1 phi1s phi1 200
rphi2 phi2s phi2 200
* rst 3 us after the ramp: bias settled, cmfb within 40 mV (doc/failures.md)
vrst rsts 0 dc 0 pwl(0 0 1u {vdd} 4u {vdd} 4.001u 0)
rrst rsts rst 200
vfsr fsrs 0 dc 0 pwl(0 0 1u {fsr*vdd})
rfsr fsrs fsr 200
vaen aens 0 dc 0 pwl(0 0 1u {vdd})
raen aens adapt_en 200
* row conditions, read back by the post script
vvinfs vinfs 0 {vin_fs}
rvinfs vinfs 0 1meg
vfsrc fsrc 0 {fsr}
rfsrc fsrc 0 1meg

xdut inp inn vrefp vrefn vcm phi1 phi2 rst fsr adapt_en bs gs vddp 0 estam
* decimator's first register: dfxtp_1 d pin 1.68 ff (liberty, tt), 10 ff wire
cbsd bs 0 1.68f
cbsw bs 0 10f
cgsd gs 0 1.68f
cgsw gs 0 10f

* edge probe: the second integrator's OTA in its integrator, held in the hold phase p1, as in
* benches/det_mc.sp; swept in DC after the transient
ve_sup e_vdds 0 dc {vdd} pwl(0 0 1 0)
re_sup e_vdds e_vdd 1
ve_cm e_vcms 0 dc {vcm} pwl(0 0 1 0)
re_cm e_vcms e_vcm 100
xe_bias e_ib1 e_ib e_ibd e_ibc e_vdd 0 bias
ve_p1 e_p1s 0 dc {vdd} pwl(0 0 1 0)
ve_p1b e_p1bs 0 dc 0 pwl(0 0 1 0)
ve_p2 e_p2s 0 dc 0 pwl(0 0 1 0)
ve_p2b e_p2bs 0 dc {vdd} pwl(0 0 1 0)
re_p1 e_p1s e_p1 200
re_p1b e_p1bs e_p1b 200
re_p2 e_p2s e_p2 200
re_p2b e_p2bs e_p2b 200
xe_ota e_xp e_xn e_op e_on e_vcm e_ib e_p1 e_p2 e_vdd 0 ota
* cf2, top plate on x; no reset tg (off, it only leaks; see det_mc)
xe_cfp e_xp e_on sky130_fd_pr__cap_mim_m3_1 w=17.32 l=17.32
xe_cfn e_xn e_op sky130_fd_pr__cap_mim_m3_1 w=17.32 l=17.32
* cs2, cd2
xe_sap e_xp e_asp e_p2 e_p2b e_vdd 0 tg
xe_sbp e_asp e_vcm e_p1 e_p1b e_vdd 0 tg
xe_csp e_asp e_vcm sky130_fd_pr__cap_mim_m3_1 w=13.23 l=13.23
xe_dap e_xp e_adp e_p2 e_p2b e_vdd 0 tg
xe_dbp e_adp e_vcm e_p1 e_p1b e_vdd 0 tg
xe_cdp e_adp e_vcm sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xe_san e_xn e_asn e_p2 e_p2b e_vdd 0 tg
xe_sbn e_asn e_vcm e_p1 e_p1b e_vdd 0 tg
xe_csn e_asn e_vcm sky130_fd_pr__cap_mim_m3_1 w=13.23 l=13.23
xe_dan e_xn e_adn e_p2 e_p2b e_vdd 0 tg
xe_dbn e_adn e_vcm e_p1 e_p1b e_vdd 0 tg
xe_cdn e_adn e_vcm sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
* comparator and trigger inputs (kit mim), wiring estimate
xe_glp e_op 0 sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
xe_gln e_on 0 sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
ce_wp e_op 0 50f
ce_wn e_on 0 50f
* fixture: dc loop of gain 100, buffered feedback
ee_bp e_opb 0 e_op 0 1
ee_bn e_onb 0 e_on 0 1
re_fp e_onb e_xp 1meg
re_fn e_opb e_xn 1meg
ve_dm e_ina e_inb dc 0
re_ip e_ina e_xp 10k
re_in e_inb e_xn 10k
* fixture: cmfb control held from a trimmed source; 1 kohm, as the off cmfb switches' leakage
* through 10 mohm cost newton 60 iterations a point
ve_bl e_bl 0 dc 0.7 pwl(0 0 1 0)
re_bl xe_ota.cmc e_bl 1k
* the first integrator's ota on the same supply, clocks and bias: cf1, its crossed load, int2's
* cs2 through the p1 tg
xf_ota f_xp f_xn f_op f_on e_vcm e_ib1 e_p1 e_p2 e_vdd 0 ota1
xf_cfp f_xp f_on sky130_fd_pr__cap_mim_m3_1 w=29.58 l=29.58
xf_cfn f_xn f_op sky130_fd_pr__cap_mim_m3_1 w=29.58 l=29.58
xf_clp f_op f_on sky130_fd_pr__cap_mim_m3_1 w=14.5 l=14.5
xf_cln f_on f_op sky130_fd_pr__cap_mim_m3_1 w=14.5 l=14.5
xf_sop f_op f_asp e_p1 e_p1b e_vdd 0 tg
xf_csp f_asp e_vcm sky130_fd_pr__cap_mim_m3_1 w=13.23 l=13.23
xf_son f_on f_asn e_p1 e_p1b e_vdd 0 tg
xf_csn f_asn e_vcm sky130_fd_pr__cap_mim_m3_1 w=13.23 l=13.23
cf_wp f_op 0 50f
cf_wn f_on 0 50f
ef_bp f_opb 0 f_op 0 1
ef_bn f_onb 0 f_on 0 1
rf_fp f_onb f_xp 1meg
rf_fn f_opb f_xn 1meg
vf_dm f_ina f_inb dc 0
rf_ip f_ina f_xp 10k
rf_in f_inb f_xn 10k
vf_bl f_bl 0 dc 0.7 pwl(0 0 1 0)
rf_bl xf_ota.cmc f_bl 1k

.save v(vcm) v(phi2) v(rst) v(bs) v(gs) v(vddp) i(vsup) v(vinfs) v(fsrc) v(xdut.p1)
+ v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) v(e_op) v(e_on) v(e_xp) v(e_xn)
+ v(f_op) v(f_on) v(f_xp) v(f_xn)
* with the steps placed by phi1's corners, a loose trtol 40, chgtol 1e-14 and abstol 10 na keep
* the decisions at two-thirds of the iterations; xmu 0.4 damps trapezoidal ringing (design
* failures, modulator runs)
.options method=trap xmu=0.4 abstol=1e-8 trtol=40 chgtol=1e-14 klu
.control
* ramp, 3 us of rst, 150 cycles; steps of at most 20 ns: the first 40 ns step into a quiet p2
* flipped the comparator's held sr latch at ss_cold
tran 40n 62.7u 0 20n
rusage all
if length(time) < 100
  echo "error: the transient stopped early"
  quit 1
end
let phi2 = v(phi2)
let rst = v(rst)
let bs = v(bs)
let gs = v(gs)
let p1 = v(xdut.p1)
let v1d = v(xdut.v1p) - v(xdut.v1n)
let v2d = v(xdut.v2p) - v(xdut.v2n)
let v1c = (v(xdut.v1p) + v(xdut.v1n))/2
let v2c = (v(xdut.v2p) + v(xdut.v2n))/2
let vcmn = v(vcm)
let vddp = v(vddp)
let isup = -i(vsup)
let vinfs = v(vinfs)
let fsr = v(fsrc)
set wr_singlescale
set wr_vecnames
wrdata mod_dc.dat phi2 rst bs gs p1 v1d v2d v1c v2c vcmn vddp isup vinfs fsr
* edge probe: trim the cmfb hold to an output common mode of vcm, then a coarse sweep and a fine
* window about each 50 dB edge; the unpowered modulator fails plain newton at every dc point, so go
* straight to gmin stepping; the default reltol, since the edge is read from differences of
* microvolts at x
* reset: after a transient, ngspice's dc sweep gives the bias resistor's junction diodes microamps
reset
option noopiter reltol=1e-3
let vcmv = @ve_cm[dc]
set vcms = "$&vcmv"
let bhi = @ve_sup[dc]
set vtop = "$&bhi"
* e: the second integrator's ota (edge*.dat), f: the first's (edge1*.dat)
foreach k 1 2
  if $k eq 1
    set p = e
    set edge = edge
  else
    set p = f
    set edge = edge1
  end
  set ba = 0
  set bb = $vtop
  set ka = 0
  set kb = 0
  * four halvings of 0..vdd, to where voc(bl) is steep
  repeat 4
    let bm = ($ba + $bb)/2
    set bm = "$&bm"
    alter @v{$p}_bl[dc] = $bm
    op
    let fm = (v({$p}_op) + v({$p}_on))/2 - $vcms
    set fm = "$&fm"
    if fm gt 0
      set ba = $bm
      set fa = $fm
      set ka = 1
    else
      set bb = $bm
      set fb = $fm
      set kb = 1
    end
  end
  if $ka eq 0
    alter @v{$p}_bl[dc] = $ba
    op
    let fm = (v({$p}_op) + v({$p}_on))/2 - $vcms
    set fa = "$&fm"
  end
  if $kb eq 0
    alter @v{$p}_bl[dc] = $bb
    op
    let fm = (v({$p}_op) + v({$p}_on))/2 - $vcms
    set fb = "$&fm"
  end
  if $fa le 0 or $fb ge 0
    echo "error: the cmfb hold does not bracket vcm at the edge probe's output"
    quit 1
  end
  * illinois: regula falsi, halving a stale end; a mv of voc moves the edges 1.5 mv
  set side = 0
  set trimmed = 0
  repeat 40
    let bc = ($ba*$fb - $bb*$fa)/($fb - $fa)
    set bc = "$&bc"
    alter @v{$p}_bl[dc] = $bc
    op
    let fc = (v({$p}_op) + v({$p}_on))/2 - $vcms
    set fc = "$&fc"
    if abs(fc) lt 50u
      set trimmed = 1
      break
    end
    if fc gt 0
      set ba = $bc
      set fa = $fc
      if $side eq 1
        let h = $fb/2
        set fb = "$&h"
      end
      set side = 1
    else
      set bb = $bc
      set fb = $fc
      if $side eq -1
        let h = $fa/2
        set fa = "$&h"
      end
      set side = -1
    end
  end
  if $trimmed eq 0
    echo "error: the edge probe's output common mode is not within 50 uV of vcm after 40 trim steps"
    quit 1
  end
  * coarse: 3 mv steps, about 250 mv of vo; each edge first estimated where the secant gain
  * crosses 50 db (within 0.2 mv of vd)
  dc v{$p}_dm -15m 15m 3m
  let evo = v({$p}_op) - v({$p}_on)
  let evx = v({$p}_xp) - v({$p}_xn)
  let evoc = (v({$p}_op) + v({$p}_on))/2
  wrdata {$edge}.dat evo evx evoc
  let nc = length(evo)
  let ve = -15m + 3m*vector(nc)
  let g = vector(nc - 1)
  let vm = vector(nc - 1)
  let k = 0
  while k lt nc - 1
    let g[k] = 20*log10(abs((evo[k+1] - evo[k])/(evx[k+1] - evx[k])))
    let vm[k] = (ve[k+1] + ve[k])/2
    let k = k + 1
  end
  let k0 = floor((nc - 1)/2)
  if g[k0] lt 50
    echo "error: the edge probe's gain is below 50 dB at mid-swing"
    quit 1
  end
  let k = k0
  while k gt 0
    if g[k-1] lt 50
      break
    end
    let k = k - 1
  end
  if k eq 0
    echo "error: the edge probe's gain never fell to 50 dB on the negative side"
    quit 1
  end
  let en = vm[k] + (g[k] - 50)/(g[k] - g[k-1])*(vm[k-1] - vm[k])
  let k = k0
  while k lt nc - 2
    if g[k+1] lt 50
      break
    end
    let k = k + 1
  end
  if k eq nc - 2
    echo "error: the edge probe's gain never fell to 50 dB on the positive side"
    quit 1
  end
  let ep = vm[k] + (g[k] - 50)/(g[k] - g[k+1])*(vm[k+1] - vm[k])
  * windows: 17 points of the 200 uv grid from -15 mv about each estimate, 12 about a crossing for
  * the fit; vo = 100 vd, so 20 mv steps (10 mv steps move the edge 2 mv)
  let wn = -15m + 200u*floor((en + 15m)/200u + 0.5)
  let wp = -15m + 200u*floor((ep + 15m)/200u + 0.5)
  let wna = wn - 1.6m
  let wnb = wn + 1.6m
  let wpa = wp - 1.6m
  let wpb = wp + 1.6m
  if wna lt -15m
    let wna = -15m
  end
  if wpb gt 15m
    let wpb = 15m
  end
  set wna = "$&wna"
  set wnb = "$&wnb"
  set wpa = "$&wpa"
  set wpb = "$&wpb"
  dc v{$p}_dm $wna $wnb 200u
  let evo = v({$p}_op) - v({$p}_on)
  let evx = v({$p}_xp) - v({$p}_xn)
  let evoc = (v({$p}_op) + v({$p}_on))/2
  wrdata {$edge}_neg.dat evo evx evoc
  dc v{$p}_dm $wpa $wpb 200u
  let evo = v({$p}_op) - v({$p}_on)
  let evx = v({$p}_xp) - v({$p}_xn)
  let evoc = (v({$p}_op) + v({$p}_on))/2
  wrdata {$edge}_pos.dat evo evx evoc
end
.endc
.end
