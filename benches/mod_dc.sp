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

.save v(phi2) v(rst) v(bs) v(gs) v(vddp) i(vsup) v(vinfs) v(fsrc)
+ v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n)
.options method=gear
.control
tran 2n 184u 0 2n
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
set wr_singlescale
set wr_vecnames
wrdata mod_dc.dat phi2 rst bs gs v1d v2d vddp isup vinfs fsr
.endc
.end
