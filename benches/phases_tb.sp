phases_tb: clock phases, delayed falling edges and non-overlap of the phases cell
* phi1/phi2: the modulator's non-overlapping clocks, 1 ns edges, through 200 ohm.
* Loads (ideal capacitors, estimates of wiring and switch gates): p1 and p2 0.3 pF (16 tg gates
* of the two integrators) + 0.05 pF (OTA CMFB switches); p1d, p2d 0.3 pF; bit, bitb 0.1 pF.
* p1 also clocks the real comparator, whose q/qb feed the cell (the decision toggles every period).
vs s 0 {vdd}
rs s vdd 1
vphi1 phi1s 0 pulse(0 {vdd} 0 1n 1n 185n 390.625n)
vphi2 phi2s 0 pulse(0 {vdd} 195.3125n 1n 1n 185n 390.625n)
rphi1 phi1s phi1 200
rphi2 phi2s phi2 200
xdut phi1 phi2 q qb p1 p1d p2 p2d bit bitb vdd 0 phases
* comparator: inputs through 1 kohm, +-50 mV alternating every period (changes during p2)
vinp inps 0 pulse({vcm-0.05} {vcm+0.05} 300n 1n 1n 389.625n 781.25n)
vinn inns 0 {vcm}
rinp inps inp 1k
rinn inns inn 1k
xcmp inp inn p1 q qb vdd 0 comparator
* estimated loads
cp1 p1 0 0.35p
cp2 p2 0 0.35p
cp1d p1d 0 0.3p
cp2d p2d 0 0.3p
cbit bit 0 0.1p
cbitb bitb 0 0.1p
.tran 10p 800n 0 20p
.save v(p1) v(p1d) v(p2) v(p2d) v(bit) v(vdd)
.control
run
let half = 0.5 * v(vdd)[0]
let lo = 0.1 * v(vdd)[0]
* second period: p1 rises near 391 ns and falls near 577 ns, p2 rises near 586 ns
let t1r = -1
let t1dr = -1
let t1f = -1
let t1df = -1
let t1dflo = -1
let t2rlo = -1
let t2drlo = -1
let t2r = -1
let t2dr = -1
let t2f = -1
let t2df = -1
let t2dflo = -1
let t1rlo = -1
let t1drlo = -1
meas tran t1r when v(p1)=$&half rise=1 td=380n > /dev/null
meas tran t1dr when v(p1d)=$&half rise=1 td=380n > /dev/null
meas tran t1f when v(p1)=$&half fall=1 td=400n > /dev/null
meas tran t1df when v(p1d)=$&half fall=1 td=400n > /dev/null
meas tran t1dflo when v(p1d)=$&lo fall=1 td=400n > /dev/null
meas tran t2rlo when v(p2)=$&lo rise=1 td=400n > /dev/null
meas tran t2drlo when v(p2d)=$&lo rise=1 td=400n > /dev/null
meas tran t2r when v(p2)=$&half rise=1 td=400n > /dev/null
meas tran t2dr when v(p2d)=$&half rise=1 td=400n > /dev/null
meas tran t2f when v(p2)=$&half fall=1 td=600n > /dev/null
meas tran t2df when v(p2d)=$&half fall=1 td=600n > /dev/null
meas tran t2dflo when v(p2d)=$&lo fall=1 td=600n > /dev/null
meas tran t1rlo when v(p1)=$&lo rise=1 td=600n > /dev/null
meas tran t1drlo when v(p1d)=$&lo rise=1 td=600n > /dev/null
if t1r < 0 or t1dr < 0 or t1f < 0 or t1df < 0 or t1dflo < 0 or t2rlo < 0 or t2drlo < 0
  echo "error: a phase edge was not found; no figures"
  quit 1
end
if t2r < 0 or t2dr < 0 or t2f < 0 or t2df < 0 or t2dflo < 0 or t1rlo < 0 or t1drlo < 0
  echo "error: a phase edge was not found; no figures"
  quit 1
end
* delayed falls, at half supply
let p1d_delay_ns = 1e9 * (t1df - t1f)
let p2d_delay_ns = 1e9 * (t2df - t2f)
* p1d's rise after p1's (after the comparator's decision); p2d's rise skew against p2
let p1d_rise_ns = 1e9 * (t1dr - t1r)
let p2d_skew_ns = 1e9 * (t2dr - t2r)
* non-overlap: from the delayed phase's fall through 10 % of vdd to the first of the other
* phase pair's rise through 10 % of vdd
let g12 = min(t2rlo, t2drlo) - t1dflo
let g21 = min(t1rlo, t1drlo) - t2dflo
let gap_min_ns = 1e9 * min(g12, g21)
print p1d_delay_ns p1d_rise_ns p2d_delay_ns p2d_skew_ns gap_min_ns
.endc
.end
