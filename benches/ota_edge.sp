ota_edge: incremental DC gain of the OTA over its output swing, in the second integrator
* The OTA in INT2's integrator (Cf2 = 0.6 pF from X to the output, Cs2 and Cd2 switched between X
* and VCM, far plates at VCM), clocked by the bench phases, is reset, driven to about -1.15 V
* differential, then swept slowly to about +1.15 V by a differential charge ramp into X. At the end
* of each hold phase p1 the deck's samples give vo = v(outp)-v(outn) and vx = v(inp)-v(inn); the
* incremental gain at each output level is d(vo)/d(vx) over neighbouring samples.
* Writes edge.dat (columns time, vo, vx) and prints a0_db, the incremental gain at vo = 0.
* The part between the two marker lines is self-contained (its own clocks, ib fixture and ramp;
* it needs only vdd, vcm, ground and the parameter vdd) and can be copied into the modulator decks.
*
* Bench fixtures, not part of the circuit:
*   - the charge ramp: bench sources vcm +- a(t) through 10 MOhm into each X (a = -0.62 V for 20
*     clocks, then +0.097 V for 256 clocks: 12 mV of output per clock, sweeping about +-1.6 V at
*     tt and +-1.4 V at the high-capacitance corners, far below the OTA's
*     bandwidth, so each p1 sample is a DC point);
*   - ib comes from a bias cell of the probe's own;
*   - clocks and the reset (rst high for the first 10 clocks) from bench sources through 200 Ohm,
*     1 ns edges.

.option reltol=1e-5 vntol=1e-8

vsup vsups 0 {vdd}
rsup vsups vdd 1
vvcm vcms 0 {vcm}
rvcm vcms vcm 100

* --- edge probe begin ---
* phases (bench): p1 high 1-186 ns, p2 high 196.3-381.3 ns of each 390.625 ns clock
ve_p1 e_p1s 0 pulse(0 {vdd} 0 1n 1n 185n 390.625n)
ve_p1b e_p1bs 0 pulse({vdd} 0 0 1n 1n 185n 390.625n)
ve_p2 e_p2s 0 pulse(0 {vdd} 195.3125n 1n 1n 185n 390.625n)
ve_p2b e_p2bs 0 pulse({vdd} 0 195.3125n 1n 1n 185n 390.625n)
re_p1 e_p1s e_p1 200
re_p1b e_p1bs e_p1b 200
re_p2 e_p2s e_p2 200
re_p2b e_p2bs e_p2b 200
* reset of the integrator: high for the first 10 clocks
ve_rst e_rsts 0 pwl(0 {vdd} 3.9n {vdd} 3.906u {vdd} 3.907u 0)
ve_rstb e_rstbs 0 pwl(0 0 3.9n 0 3.906u 0 3.907u {vdd})
re_rst e_rsts e_rst 200
re_rstb e_rstbs e_rstb 200
* ib from a bias cell of its own; its other outputs are loaded by consumer-like diodes
xe_bias e_ib e_ib2 e_ibd e_ibc vdd 0 bias
xe_l2 e_ib2 e_ib2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xe_l3 e_ibd e_ibd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xe_l4 e_ibc e_ibc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
* the OTA
xe_ota e_xp e_xn e_op e_on vcm e_ib e_p1 e_p2 vdd 0 ota
* Cf2 = 0.6 pF, top plate on X; reset tg across each
xe_cfp e_xp e_on sky130_fd_pr__cap_mim_m3_1 w=17.32 l=17.32
xe_cfn e_xn e_op sky130_fd_pr__cap_mim_m3_1 w=17.32 l=17.32
xe_rsp e_xp e_on e_rst e_rstb vdd 0 tg
xe_rsn e_xn e_op e_rst e_rstb vdd 0 tg
* Cs2 = 0.35 pF and Cd2 = 0.1 pF: X plate to X in p2, to VCM in p1; far plates at VCM
xe_sap e_xp e_asp e_p2 e_p2b vdd 0 tg
xe_sbp e_asp vcm e_p1 e_p1b vdd 0 tg
xe_csp e_asp vcm sky130_fd_pr__cap_mim_m3_1 w=13.23 l=13.23
xe_dap e_xp e_adp e_p2 e_p2b vdd 0 tg
xe_dbp e_adp vcm e_p1 e_p1b vdd 0 tg
xe_cdp e_adp vcm sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xe_san e_xn e_asn e_p2 e_p2b vdd 0 tg
xe_sbn e_asn vcm e_p1 e_p1b vdd 0 tg
xe_csn e_asn vcm sky130_fd_pr__cap_mim_m3_1 w=13.23 l=13.23
xe_dan e_xn e_adn e_p2 e_p2b vdd 0 tg
xe_dbn e_adn vcm e_p1 e_p1b vdd 0 tg
xe_cdn e_adn vcm sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
* output load: comparator and two Schmitt-trigger inputs as 60 fF of kit MIM (cells not drawn
* yet) and 50 fF of wiring (estimate, ideal capacitor)
xe_glp e_op 0 sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
xe_gln e_on 0 sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
ce_wp e_op 0 50f
ce_wn e_on 0 50f
* charge ramp (bench fixture): vcm +- a(t) through 10 MOhm into each X
ve_rp e_rps 0 pwl(0 {vcm} 3.906u {vcm} 3.916u {vcm-0.62} 11.719u {vcm-0.62} 11.729u {vcm+0.097} 111.719u {vcm+0.097} 111.729u {vcm} 113.28u {vcm})
ve_rn e_rns 0 pwl(0 {vcm} 3.906u {vcm} 3.916u {vcm+0.62} 11.719u {vcm+0.62} 11.729u {vcm-0.097} 111.719u {vcm-0.097} 111.729u {vcm} 113.28u {vcm})
re_rp e_rps e_xp 10meg
re_rn e_rns e_xn 10meg
* --- edge probe end ---

.save v(e_xp) v(e_xn) v(e_op) v(e_on)

.control
set noaskquit
tran 0.5n 113.28125u
let vo = v(e_op) - v(e_on)
let vx = v(e_xp) - v(e_xn)
set wr_singlescale
set wr_vecnames
wrdata edge.dat vo vx
* a0_db: the p1-end samples (k*T + 185 ns) around the slow ramp's zero crossing of vo
let tz = -1
meas tran tz when vo=0 rise=1 from=12u
if tz < 0
  echo "error: vo does not cross zero on the slow ramp"
  quit 1
end
let k0 = floor((tz - 185n)/390.625n)
let ta = (k0 - 4)*390.625n + 185n
let tb = (k0 + 5)*390.625n + 185n
set ta = "$&ta"
set tb = "$&tb"
let voa = 0
let vob = 0
let vxa = 0
let vxb = 0
meas tran voa find vo at=$ta
meas tran vob find vo at=$tb
meas tran vxa find vx at=$ta
meas tran vxb find vx at=$tb
let dvx = vxb - vxa
if abs(dvx) < 1e-12
  echo "error: no change of vx across mid-swing"
  quit 1
end
let a0 = (vob - voa)/dvx
if a0 <= 0
  echo "error: incremental gain at mid-swing not positive"
  quit 1
end
let a0_db = db(a0)
print a0_db
.endc
.end
