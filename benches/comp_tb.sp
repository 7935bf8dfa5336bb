comp_tb: StrongARM comparator, decision delay at 1 mV and decisions at +-1 mV and +-100 mV
* fixtures: clk through 200 ohm, inputs through 1 kohm, vd set 100 ns before each edge;
* cycle 0 presets q = 0, then +-1 and +-100 mV four times each in mixed order
vs s 0 {vdd}
rs s vdd 1
vclk clks 0 pulse(0 {vdd} 0 1n 1n 185n 390.625n)
rclk clks clk 200
vcmi cm 0 {vcm}
vdp inps cm pwl( 0 -50m
+ 290.625n -50m 291.625n 0.5m 681.25n 0.5m 682.25n -0.5m 1071.88n -0.5m 1072.88n -0.5m
+ 1462.5n -0.5m 1463.5n 0.5m 1853.12n 0.5m 1854.12n 50m 2243.75n 50m 2244.75n -50m
+ 2634.38n -50m 2635.38n -50m 3025n -50m 3026n 50m 3415.62n 50m 3416.62n -0.5m
+ 3806.25n -0.5m 3807.25n 0.5m 4196.88n 0.5m 4197.88n -50m 4587.5n -50m 4588.5n 50m
+ 4978.12n 50m 4979.12n 0.5m 5368.75n 0.5m 5369.75n -0.5m 5759.38n -0.5m 5760.38n 50m
+ 6150n 50m 6151n -50m)
vdn inns cm pwl( 0 50m
+ 290.625n 50m 291.625n -0.5m 681.25n -0.5m 682.25n 0.5m 1071.88n 0.5m 1072.88n 0.5m
+ 1462.5n 0.5m 1463.5n -0.5m 1853.12n -0.5m 1854.12n -50m 2243.75n -50m 2244.75n 50m
+ 2634.38n 50m 2635.38n 50m 3025n 50m 3026n -50m 3415.62n -50m 3416.62n 0.5m
+ 3806.25n 0.5m 3807.25n -0.5m 4196.88n -0.5m 4197.88n 50m 4587.5n 50m 4588.5n -50m
+ 4978.12n -50m 4979.12n -0.5m 5368.75n -0.5m 5369.75n 0.5m 5759.38n 0.5m 5760.38n -50m
+ 6150n -50m 6151n 50m)
rinp inps inp 1k
rinn inns inn 1k
xdut inp inn clk q qb vdd 0 comparator
* load: the phases cell's bit buffers (clocks held low), wiring estimates
xload 0 0 q qb p1 p1d p2 p2d bit bitb vdd 0 phases
cbit bit 0 0.1p
cbitb bitb 0 0.1p
* tight tolerances: with reltol 1e-3, or with trtol 20, the decisions follow the integration
* error (steps longer than the regeneration, tens of ps), not the input
.option reltol=1e-5 vntol=1e-8 method=gear
.tran 20p 6650n 0 0.5n
.save v(q) v(qb) v(clk) v(vdd) v(inps) v(inns)
.control
run
let tper = 390.625e-9
let half = 0.5 * v(vdd)[0]
* decision delay at 1 mV overdrive: clk rising edge (at the cell's pin) to q rising in cycle 1
* (+1 mV after a 0) and to qb rising in cycle 2 (-1 mV after a 1), both at half supply
let d1 = -1
let d2 = -1
let tdl = tper - 10e-9
meas tran d1 trig v(clk) val=$&half rise=1 td=$&tdl targ v(q) val=$&half rise=1 td=$&tdl > /dev/null
let tdl = 2 * tper - 10e-9
meas tran d2 trig v(clk) val=$&half rise=1 td=$&tdl targ v(qb) val=$&half rise=1 td=$&tdl > /dev/null
if d1 le 0 or d2 le 0
  echo "error: no decision at 1 mV overdrive; no figures"
  quit 1
end
let delay_1mv_ns = 1e9 * max(d1, d2)
* decisions: q and qb are read late in evaluation (150 ns after the edge) and at the end of the
* following reset (5 ns before the next edge, held by the SR latch); right = both reads agree
* with the sign of vd and qb is the complement of q. vd is read from the bench sources at each
* edge (ideal nodes inps/inns), so the expected answer comes from the stimulus itself
let right_p1mv = 0
let right_m1mv = 0
let right_p100mv = 0
let right_m100mv = 0
let k = 0
while k lt 16
  let tc = (k + 1) * tper
  meas tran vdp find v(inps) at=$&tc > /dev/null
  meas tran vdn find v(inns) at=$&tc > /dev/null
  let vd = vdp - vdn
  let te = (k + 1) * tper + 150e-9
  let th = (k + 2) * tper - 5e-9
  meas tran qe find v(q) at=$&te > /dev/null
  meas tran qbe find v(qb) at=$&te > /dev/null
  meas tran qh find v(q) at=$&th > /dev/null
  meas tran qbh find v(qb) at=$&th > /dev/null
  let want = vd gt 0
  let ok = ((qe gt half) eq want) and ((qh gt half) eq want) and ((qbe gt half) ne want) and ((qbh gt half) ne want)
  if abs(vd) gt 10e-3
    if vd gt 0
      let right_p100mv = right_p100mv + ok
    else
      let right_m100mv = right_m100mv + ok
    end
  else
    if vd gt 0
      let right_p1mv = right_p1mv + ok
    else
      let right_m1mv = right_m1mv + ok
    end
  end
  let k = k + 1
end
print delay_1mv_ns right_p1mv right_m1mv right_p100mv right_m100mv
.endc
.end
