* estam: the modulator top. Second-order, single-bit, fully differential switched-capacitor
* sigma-delta modulator with adaptive gain on the second integrator.
*   x1 += (u - y)/2,  x2 += x1/2 - y/2,  y = sign(x2);  v1 = (2/7) x1,  v2 = x2/3 (V).
* Pins: inp inn (analog input), vrefp vrefn vcm (references: 1.3, 0.3, 0.8 V), phi1 phi2 (two-phase
* clock, 2.56 MHz), rst (high: integrators shorted, Cx out, gain latch cleared), fsr (0: +-0.5 V,
* 1: +-1.0 V differential full scale), adapt_en (1: adapt, 0: Cx held out), bs (bitstream, 1 = +FS),
* gs (gain state, high while Cx is engaged), vdd vss.
* Includes nothing: a deck includes this file and int1, int2, window; signoff supplies the leaf
* cells (ota1, ota, tg, inv, schmitt, comparator, gainctl, phases, bias).
.subckt estam inp inn vrefp vrefn vcm phi1 phi2 rst fsr adapt_en bs gs vdd vss
xbias ib1 ib2 ibd ibc vdd vss bias
* the spare bias output is loaded as a consumer would load it, so its mirror sits where the others do
xibc ibc ibc vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xph phi1 phi2 q qb p1 p1d p2 p2d bit bitb vdd vss phases
xi1 inp inn vrefp vrefn vcm v1p v1n bit bitb fsr rst ib1 p1 p1d p2 p2d vdd vss int1
xi2 v1p v1n vrefp vrefn vcm v2p v2n bit bitb lg rtn rst ib2 p1 p1d p2 p2d vdd vss int2
xcmp v2p v2n p1 q qb vdd vss comparator
xwin v2p v2n vrefp vrefn vcm lg near ibd vdd vss window
xgc near p1 p2 adapt_en rst lg lgb rtn rtnb gs vdd vss gainctl
* bitstream output: one inverter from bitb keeps the output load off the DAC lines
xbs bitb bs vdd vss inv
* estimated wire loads between the blocks (ideal capacitors, removed when the top is drawn)
cw1 v1p vss 30f
cw2 v1n vss 30f
cw3 v2p vss 30f
cw4 v2n vss 30f
cw5 bit vss 40f
cw6 bitb vss 40f
cw7 near vss 10f
cw8 lg vss 20f
cw9 rtn vss 20f
.ends estam
