mod_dc: the whole modulator on transistors at a DC input, from a supply ramp
* Rows: dc_error, adapt_engages, power, swing_low_supply, half_scale_quiet (and the project's
* half_scale_offset). Conditions: fsr (0: +-0.5 V, 1: +-1.0 V), vin_fs (DC input, fraction of FS);
* supply, temperature and references come from the corner.
* Run: supply ramp 0 -> vdd in 1 us, rst held to 11 us (10 us after the ramp), then 440 cycles.
* The settled window is cycles 300 to 428 after rst falls; estam/mod_dc.py measures the
* decoded value, engage counts, peaks, margins and power from what this deck writes.
.include $ROOT/cells/int1.spice
.include $ROOT/cells/int2.spice
.include $ROOT/cells/window.spice
.include $ROOT/cells/estam.spice

* --- bench feeds (real source impedances, real edges)
vsup vsrc 0 pwl(0 0 1u {vdd})
rsup vsrc vddp 1
vrp vrps 0 {vrefp}
rrp vrps vrefp 100
vrn vrns 0 {vrefn}
rrn vrns vrefn 100
vcm vcms 0 {vcm}
rcm vcms vcm 100
* differential DC input about VCM, full scale 0.5 V (fsr = 0) or 1.0 V (fsr = 1), through 1 kohm each
vip inps 0 {vcm + vin_fs*0.25*(1+fsr)}
vin inns 0 {vcm - vin_fs*0.25*(1+fsr)}
rip inps inp 1k
rin inns inn 1k
* two-phase clock from 1 us, 1 ns edges, through 200 ohm
vphi1 phi1s 0 pulse(0 {vdd} 1u 1n 1n 185n 390.625n)
vphi2 phi2s 0 pulse(0 {vdd} {1u+195.3125n} 1n 1n 185n 390.625n)
rphi1 phi1s phi1 200
rphi2 phi2s phi2 200
* rst high from the ramp until 11 us; control pins follow the supply ramp
vrst rsts 0 pwl(0 0 1u {vdd} 11u {vdd} 11.001u 0)
rrst rsts rst 200
vfsr fsrs 0 pwl(0 0 1u {fsr*vdd})
rfsr fsrs fsr 200
vaen aens 0 pwl(0 0 1u {vdd})
raen aens adapt_en 200
* the row conditions as node voltages, for the post-processing
vvinfs vinfs 0 {vin_fs}
rvinfs vinfs 0 1meg
vfsrc fsrc 0 {fsr}
rfsrc fsrc 0 1meg

* --- the modulator
xdut inp inn vrefp vrefn vcm phi1 phi2 rst fsr adapt_en bs gs vddp 0 estam
* bs and gs each drive one kit flip-flop input (the decimator's first register)
xlbs phi1 bs 0 0 vddp vddp qbs sky130_fd_sc_hd__dfxtp_1
xlgs phi1 gs 0 0 vddp vddp qgs sky130_fd_sc_hd__dfxtp_1

* --- the 50 dB edge probe: the same OTA cell in the second integrator, swept slowly ---
* (bench fixtures: its clocks, reset and charge ramp; see the edge probe bench, benches/ota_edge.sp)
* its own supply branch, so the modulator's supply current is the modulator's alone
rsup_e vsrc e_vdd 1
ve_vcm e_vcms 0 {vcm}
re_vcm e_vcms e_vcm 100
* marks the slow part of the ramp, where the samples are DC points (11.73 us to 111.7 us)
ve_win e_win 0 pwl(0 0 11.73u 0 11.731u 1 111.7u 1 111.701u 0)
re_win e_win 0 1meg
* --- edge probe begin ---
* phases (bench): p1 high 1-186 ns, p2 high 196.3-381.3 ns of each 390.625 ns clock
* (timed as the modulator's clock, so that the two share their edges and time steps)
ve_p1 e_p1s 0 pulse(0 {vdd} 1u 1n 1n 185n 390.625n)
ve_p1b e_p1bs 0 pulse({vdd} 0 1u 1n 1n 185n 390.625n)
ve_p2 e_p2s 0 pulse(0 {vdd} {1u+195.3125n} 1n 1n 185n 390.625n)
ve_p2b e_p2bs 0 pulse({vdd} 0 {1u+195.3125n} 1n 1n 185n 390.625n)
re_p1 e_p1s e_p1 200
re_p1b e_p1bs e_p1b 200
re_p2 e_p2s e_p2 200
re_p2b e_p2bs e_p2b 200
* reset of the integrator: high until 3.9 us (the supply ramp and about 7 clocks)
ve_rst e_rsts 0 pwl(0 {vdd} 3.9n {vdd} 3.906u {vdd} 3.907u 0)
ve_rstb e_rstbs 0 pwl(0 0 3.9n 0 3.906u 0 3.907u {vdd})
re_rst e_rsts e_rst 200
re_rstb e_rstbs e_rstb 200
* ib from a bias cell of its own (the real reference current at this corner); its other outputs
* are loaded by consumer-like diodes
xe_bias e_ib e_ib2 e_ibd e_ibc e_vdd 0 bias
xe_l2 e_ib2 e_ib2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xe_l3 e_ibd e_ibd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xe_l4 e_ibc e_ibc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
* the OTA
xe_ota e_xp e_xn e_op e_on e_vcm e_ib e_p1 e_p2 e_vdd 0 ota
* Cf2 = 0.6 pF, top plate on X; reset tg across each
xe_cfp e_xp e_on sky130_fd_pr__cap_mim_m3_1 w=17.32 l=17.32
xe_cfn e_xn e_op sky130_fd_pr__cap_mim_m3_1 w=17.32 l=17.32
xe_rsp e_xp e_on e_rst e_rstb e_vdd 0 tg
xe_rsn e_xn e_op e_rst e_rstb e_vdd 0 tg
* Cs2 = 0.35 pF and Cd2 = 0.1 pF: X plate to X in p2, to VCM in p1; far plates at VCM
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
* output load: comparator and two Schmitt-trigger inputs as 60 fF of kit MIM (cells not drawn
* yet) and 50 fF of wiring (estimate, ideal capacitor)
xe_glp e_op 0 sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
xe_gln e_on 0 sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
ce_wp e_op 0 50f
ce_wn e_on 0 50f
* charge ramp (bench fixture): e_vcm +- a(t) through 10 MOhm into each X
ve_rp e_rps 0 pwl(0 {vcm} 3.906u {vcm} 3.916u {vcm-0.62} 11.719u {vcm-0.62} 11.729u {vcm+0.097} 111.719u {vcm+0.097} 111.729u {vcm} 113.28u {vcm})
ve_rn e_rns 0 pwl(0 {vcm} 3.906u {vcm} 3.916u {vcm+0.62} 11.719u {vcm+0.62} 11.729u {vcm-0.097} 111.719u {vcm-0.097} 111.729u {vcm} 113.28u {vcm})
re_rp e_rps e_xp 10meg
re_rn e_rns e_xn 10meg

.save v(phi2) v(rst) v(bs) v(gs) v(vddp) i(vsup) v(vinfs) v(fsrc)
+ v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n)
+ v(e_op) v(e_on) v(e_xp) v(e_xn) v(e_p1) v(e_win)
* time-step control: trapezoidal, a looser current tolerance than the default (abstol 0.1 nA,
* far below the 10 uA bias currents), trtol 20 and KLU: together they cut the run time by about
* 40 %, with the same bits and v2 to three digits as the defaults over 48 cycles at tt
.options method=trap abstol=1e-10 trtol=20 klu
.control
tran 20n 184u
if length(time) < 100
  echo "error: the transient stopped early"
  quit 1
end
let phi2 = v(phi2)
let rst = v(rst)
let bs = v(bs)
let gs = v(gs)
let v1d = v(xdut.v1p) - v(xdut.v1n)
let v2d = v(xdut.v2p) - v(xdut.v2n)
let vddp = v(vddp)
let isup = -i(vsup)
let vinfs = v(vinfs)
let fsr = v(fsrc)
let evo = v(e_op) - v(e_on)
let evx = v(e_xp) - v(e_xn)
let ephi1 = v(e_p1)
let ewin = v(e_win)
set wr_singlescale
set wr_vecnames
wrdata mod_dc.dat phi2 rst bs gs v1d v2d vddp isup vinfs fsr evo evx ephi1 ewin
.endc
.end
