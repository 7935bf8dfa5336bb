gainctl: engage, hold, release with charge return, re-engage, adapt_en off, reset
* Supply through 1 ohm; phases from the bench (the phases cell is not in yet): phi1/phi2 with
* 1 ns edges through 200 ohm, straight onto p1/p2. near, adapt_en and rst are logic inputs
* through 1 kohm with 1 ns edges, changing in mid-p2 before the edge that takes them.
vsup vdds 0 {vdd}
rsup vdds vdd 1
vphi1 phi1s 0 pulse(0 {vdd} 0 1n 1n 185n 390.625n)
vphi2 phi2s 0 pulse(0 {vdd} 195.3125n 1n 1n 185n 390.625n)
rphi1 phi1s p1 200
rphi2 phi2s p2 200
* edge k (falling edge of p1 at k*T + 186.5 ns) takes the values set at (k-1)*T + 290 ns
* near:     0 0 0 1 1 1 0 0 1 1 0 1 1 1 1 1 1 0 1 1 1 0 0   (edges 0..22)
* adapt_en: 1 everywhere but edges 14..17
* rst:      high for edge 0, a pulse in cycle 12's p2 (asynchronous clear), and high across edge 19
vnear nears 0 pwl(0 0 1071.25n 0 1072.25n {vdd} 2243.125n {vdd} 2244.125n 0 3024.375n 0 3025.375n {vdd}
+ 3805.625n {vdd} 3806.625n 0 4196.25n 0 4197.25n {vdd} 6540n {vdd} 6541n 0 6930.625n 0 6931.625n {vdd}
+ 8102.5n {vdd} 8103.5n 0)
rnear nears near 1k
ven ens 0 pwl(0 {vdd} 5368.125n {vdd} 5369.125n 0 6930.625n 0 6931.625n {vdd})
ren ens adapt_en 1k
vrst rsts 0 pwl(0 {vdd} 290n {vdd} 291n 0 4937.5n 0 4938.5n {vdd} 5017.5n {vdd} 5018.5n 0
+ 7321.25n 0 7322.25n {vdd} 7671.875n {vdd} 7672.875n 0)
rrst rsts rst 1k
xdut near p1 p2 adapt_en rst lg lgb rtn rtnb gs vdd 0 gainctl
* loads: lg/lgb switch the extra capacitor's four tg switches (two plates a side), rtn/rtnb the
* two return switches; the switched terminals sit at VCM (100 ohm from {vcm})
vcmx vcms 0 {vcm}
rcmx vcms cmx 100
xl1 cmx cmx lg lgb vdd 0 tg
xl2 cmx cmx lg lgb vdd 0 tg
xl3 cmx cmx lg lgb vdd 0 tg
xl4 cmx cmx lg lgb vdd 0 tg
xl5 cmx cmx rtn rtnb vdd 0 tg
xl6 cmx cmx rtn rtnb vdd 0 tg
* estimated wire loads of the control lines across the integrator (ideal, 20 fF each)
cw1 lg 0 20f
cw2 lgb 0 20f
cw3 rtn 0 20f
cw4 rtnb 0 20f
* gs drives one flip-flop's D input: the kit's dfxtp_1 D gate pair (nfet 0.42/0.15, and a
* pfet 0.42/0.15 standing for its hvt pfet)
xgn gsl gs 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xgp gsl gs vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
.save v(p1) v(near) v(adapt_en) v(rst) v(lg) v(lgb) v(rtn) v(rtnb) v(gs) v(vdd)
.control
tran 0.1n 9.2u
* uniform 0.1 ns grid: samples are read by index, so that no intermediate value is printed
linearize v(p1) v(near) v(adapt_en) v(rst) v(lg) v(lgb) v(rtn) v(rtnb) v(gs) v(vdd)
let dt = 0.1e-9
let tp = 390.625e-9
let vddv = v(vdd)[1000]
let th = vddv/2
let lo = 0.3*vddv
let hi = 0.7*vddv
let e = 0
let r = 0
let eold = 0
let errors = 0
let checks = 0
let engages = 0
let releases = 0
let rtn_lead_ns = 1e3
let k = 0
while k lt 23
  * the reference model: inputs just before edge k, then the state update
  let n = floor((k*tp + 180e-9)/dt + 0.5)
  let xn = v(near)[n]
  let xe = v(adapt_en)[n]
  let xr = v(rst)[n]
  let eold = e
  let d = (xn gt th)*(xe gt th)
  let r = e*(1 - d)
  let e = d
  if xr gt th
    let e = 0
    let r = 0
  end
  let engages = engages + (e gt eold)
  let releases = releases + r
  * outputs in early p2 (before any mid-cycle reset), after the reset window, and in the
  * next p1 (rtn low again); five lines compared at each
  foreach ts 240e-9 360e-9 490e-9
    let n = floor((k*tp + $ts)/dt + 0.5)
    if $ts gt 300e-9
      let n2 = floor((k*tp + 300e-9)/dt + 0.5)
      let xr = v(rst)[n2]
      if xr gt th
        let e = 0
        let r = 0
      end
    end
    let wr = r
    if $ts gt 400e-9
      let wr = 0
    end
    let yl = v(lg)[n]
    let yb = v(lgb)[n]
    let yg = v(gs)[n]
    let yr = v(rtn)[n]
    let yrb = v(rtnb)[n]
    let bad = 0
    let bad = bad + ((e eq 1)*(yl lt hi) + (e eq 0)*(yl gt lo))
    let bad = bad + ((e eq 1)*(yb gt lo) + (e eq 0)*(yb lt hi))
    let bad = bad + ((e eq 1)*(yg lt hi) + (e eq 0)*(yg gt lo))
    let bad = bad + ((wr eq 1)*(yr lt hi) + (wr eq 0)*(yr gt lo))
    let bad = bad + ((wr eq 1)*(yrb gt lo) + (wr eq 0)*(yrb lt hi))
    if bad gt 0
      echo "gainctl_tb: mismatch at edge" $&k "sample" $ts "(e r)" $&e $&wr
    end
    let errors = errors + bad
    let checks = checks + 5
  end
  * no rtn glitch where no return is due: from before the edge to the next p1's middle
  let n1 = floor((k*tp + 150e-9)/dt + 0.5)
  if r eq 1
    let n1 = floor((k*tp + 400e-9)/dt + 0.5)
  end
  let n2 = floor((k*tp + 490e-9)/dt + 0.5)
  let ym = vecmax(v(rtn)[n1,n2])
  let errors = errors + (ym gt lo)
  let checks = checks + 1
  * order at a release: the first crossing of vdd/2 by rtn (up) and by lg (down) after the
  * edge, each read off the grid with linear interpolation
  if r eq 1 and eold eq 1
    let n1 = floor((k*tp + 150e-9)/dt + 0.5)
    let i = n1
    while v(rtn)[i] lt th and i lt n1 + 2000
      let i = i + 1
    end
    let ta = (i - 1 + (th - v(rtn)[i-1])/(v(rtn)[i] - v(rtn)[i-1]))*dt
    let j = n1
    while v(lg)[j] gt th and j lt n1 + 2000
      let j = j + 1
    end
    let tb = (j - 1 + (v(lg)[j-1] - th)/(v(lg)[j-1] - v(lg)[j]))*dt
    if i ge n1 + 2000 or j ge n1 + 2000
      echo "gainctl_tb: no rtn or lg edge within 200 ns of edge" $&k
      quit 1
    end
    let lead = (tb - ta)*1e9
    echo "release at edge" $&k ": rtn up at" $&ta "s, lg down at" $&tb "s"
    if lead lt rtn_lead_ns
      let rtn_lead_ns = lead
    end
    let errors = errors + (lead le 0)
    let checks = checks + 1
  end
  let k = k + 1
end
if releases eq 0
  echo "gainctl_tb: no release seen"
  quit 1
end
echo "checks =" $&checks
echo "engages =" $&engages
echo "releases =" $&releases
echo "errors =" $&errors
echo "rtn_lead_ns =" $&rtn_lead_ns
.endc
.end
