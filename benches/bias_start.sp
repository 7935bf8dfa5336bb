bias_start: bias cell start-up after a supply ramp from 0 V, against the same circuit already running
* Two copies of the same circuit in one transient:
*   xa: supply ramps from 0 V to {vdd} in {tramp} (PWL through 1 ohm); the figure's numerator.
*   xr: reference, supply at {vdd} from t = 0 through 1 ohm; its state at t = 0 is whatever the
*       operating point found, so a bench kick (fixture, not part of the design: 20 uA into the
*       NMOS diode node for 1 us, then 0) guarantees the running state even when the start-up is
*       broken, and it then runs as long as xa. Its output current is the operating-point value.
* Each output loads a consumer-like diode-connected nfet_01v8 W/L = 2/1; ib1's current is measured.
* started_pct = 100 * I(ib1 of xa, end of run) / I(ib1 of xr, end of run).
.param tstop = {1.2*tramp + 20u}
* --- ramped copy
vsa sa 0 pwl(0 0 {tramp} {vdd})
rsa sa vdda 1
xa a1 a2 ad ac vdda 0 bias
vma a1 a1m 0
xna1 a1m a1m 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xna2 a2 a2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xnad ad ad 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xnac ac ac 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
* --- reference copy, powered from t = 0
vsr sr 0 {vdd}
rsr sr vddr 1
xr r1 r2 rd rc vddr 0 bias
vmr r1 r1m 0
xnr1 r1m r1m 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xnr2 r2 r2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xnrd rd rd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xnrc rc rc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
* bench kick (fixture): 20 uA into the reference's NMOS diode node for 1 us
ikick 0 xr.nb pwl(0 20u 1u 20u 1.1u 0)
* time-step control: the step is capped at 1/500 of the run so that the 1 ms ramp stays under a minute
.tran {tstop/20000} {tstop} 0 {tstop/500}
.save i(vma) i(vmr) v(vdda)
.control
run
let n = length(time) - 1
let ia = abs(i(vma)[n])
let ir = abs(i(vmr)[n])
if ir < 1e-6
  echo "error: the reference copy is not running (I = $&ir A); no figure"
  quit 1
end
let started_pct = 100 * ia / ir
let ib1_ref_ua = 1e6 * ir
print ib1_ref_ua
print started_pct
.endc
.end
