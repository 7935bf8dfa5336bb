mod_swing: peak second-integrator swing at full scale, with adaptation and without
* two modulators on the same feeds: xa adapts, xn holds the extra capacitor out
.include $ROOT/cells/int1.spice
.include $ROOT/cells/window.spice
.include $ROOT/cells/estam.spice

vsup vsrc 0 pwl(0 0 1u {vdd})
rsupa vsrc vdda 1
rsupn vsrc vddn 1
vrp vrps 0 {vrefp}
rrpa vrps vrefpa 100
rrpn vrps vrefpn 100
vrn vrns 0 {vrefn}
rrna vrns vrefna 100
rrnn vrns vrefnn 100
vcm vcms 0 {vcm}
rcma vcms vcma 100
rcmn vcms vcmn 100
vip inps 0 {vcm + vin_fs*0.25*(1+fsr)}
vin inns 0 {vcm - vin_fs*0.25*(1+fsr)}
ripa inps inpa 1k
rina inns inna 1k
ripn inps inpn 1k
rinn inns innn 1k
* phi1 as the pulse it was, with corners at 0.5 and 0.75 ns on its rise and at 1.25, 1.5, 2
* and 3 ns on its top: each restarts fine steps over p1's edge, the latch's regeneration and
* p1d's rise (a 1.2 ns step after it flipped the decided latch)
vphi1 phi1s 0 pwl(0 0 0.5n {vdd/2} 0.75n {0.75*vdd} 1n {vdd} 1.25n {vdd} 1.5n {vdd} 2n {vdd} 3n {vdd} 186n {vdd} 187n 0 390.625n 0) r=0 td=1u
vphi2 phi2s 0 pulse(0 {vdd} {1u+195.3125n} 1n 1n 185n 390.625n)
rphi1a phi1s phi1a 200
rphi2a phi2s phi2a 200
rphi1n phi1s phi1n 200
rphi2n phi2s phi2n 200
vrst rsts 0 pwl(0 0 1u {vdd} 4u {vdd} 4.001u 0)
rrsta rsts rsta 200
rrstn rsts rstn 200
vfsr fsrs 0 pwl(0 0 1u {fsr*vdd})
rfsra fsrs fsra 200
rfsrn fsrs fsrn 200
vaen aens 0 pwl(0 0 1u {vdd})
raen aens aen 200
* adapt_en of the reference modulator tied low through 200 ohm
raenn aenn 0 200

xa inpa inna vrefpa vrefna vcma phi1a phi2a rsta fsra aen bsa gsa vdda 0 estam
xn inpn innn vrefpn vrefnn vcmn phi1n phi2n rstn fsrn aenn bsn gsn vddn 0 estam
* decimator's first registers: d pin and wire, as in benches/mod_dc.sp
cbsa bsa 0 11.68f
cgsa gsa 0 11.68f
cbsn bsn 0 11.68f
cgsn gsn 0 11.68f

.save v(phi2a) v(rsta) v(vdda) v(gsa) v(gsn) v(bsa) v(bsn) v(xa.v2p) v(xa.v2n) v(xn.v2p) v(xn.v2n)
* time-step control as in benches/mod_dc.sp
.options method=trap xmu=0.4 abstol=1e-8 trtol=40 chgtol=1e-14 klu
.control
tran 40n 62.7u 0 20n
rusage all
if length(time) < 100
  echo "error: the transient stopped early"
  quit 1
end
let phi2 = v(phi2a)
let rst = v(rsta)
let vddp = v(vdda)
let gsa = v(gsa)
let gsn = v(gsn)
let bsa = v(bsa)
let bsn = v(bsn)
let v2a = v(xa.v2p) - v(xa.v2n)
let v2n = v(xn.v2p) - v(xn.v2n)
set wr_singlescale
set wr_vecnames
wrdata mod_swing.dat phi2 rst vddp gsa gsn bsa bsn v2a v2n
.endc
.end
