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
vphi1 phi1s 0 dc 0 pulse(0 {vdd} 1u 1n 1n 185n 390.625n)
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

.save v(vcm) v(phi2) v(rst) v(bs) v(gs) v(vddp) i(vsup) v(vinfs) v(fsrc) v(xdut.p1)
+ v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) v(e_op) v(e_on) v(e_xp) v(e_xn)
* chgtol resolves the latch's regeneration, which trtol 20 alone steps over; xmu 0.4 damps
* trapezoidal ringing; abstol 1 na and the 40 ns largest step keep every decision of 0.1 na and
* 20 ns at 5 % fewer iterations (doc/failures.md)
.options method=trap xmu=0.4 abstol=1e-9 trtol=20 chgtol=1e-15 klu
.control
* ramp, 3 us of rst, 150 cycles
tran 40n 62.7u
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
* edge probe: bisect the cmfb hold to an output common mode of vcm; the unpowered modulator
* fails plain newton at every dc point, so go straight to gmin stepping; the default reltol, since
* the edge is read from differences of microvolts at x
option noopiter reltol=1e-3
let vcmv = @ve_cm[dc]
set vcms = "$&vcmv"
let blo = 0
let bhi = @ve_sup[dc]
set blo = "$&blo"
set bhi = "$&bhi"
repeat 24
  let bm = ($blo + $bhi)/2
  set bm = "$&bm"
  alter @ve_bl[dc] = $bm
  op
  let voc = (v(e_op) + v(e_on))/2
  if voc gt $vcms
    set blo = $bm
  else
    set bhi = $bm
  end
end
let vocerr = abs(voc - $vcms)
if vocerr gt 5e-3
  echo "error: the edge probe's output common mode is" $&vocerr "V off vcm after the trim"
  quit 1
end
* vo = 100 vd plus offset, 20 mv steps to +-1.5 v (10 mv steps move the edge 2 mv)
dc ve_dm -15m 15m 200u
let evo = v(e_op) - v(e_on)
let evx = v(e_xp) - v(e_xn)
let evoc = (v(e_op) + v(e_on))/2
wrdata edge.dat evo evx evoc
.endc
.end
