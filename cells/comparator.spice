* comparator: StrongARM latch with a NAND SR latch after it (the loop's single-bit quantiser).
* Ports: inp inn (second integrator's outputs, 0.4-1.2 V, common mode 0.8 V), clk (p1: high =
* evaluate, low = reset/precharge), q qb (q = 1 when inp > inn at the clk rising edge, held by the
* SR latch while clk is low), vdd vss.
* Evaluate: the tail discharges di_p/di_n at rates set by inp/inn; the side of the larger input
* (om, above inp's device) falls first and the cross-coupled pairs regenerate. Reset: four PMOS
* switches precharge om/op and di_p/di_n to vdd, so both SR inputs are high and q/qb hold.
.subckt comparator inp inn clk q qb vdd vss
* tail switch: W/L = 4/0.15; the decision at 1 mV takes 0.6 ns (tt) to 1.1 ns (ss, 1.62 V, -40 C),
* far inside the 20 ns budget, so no larger
xmt tail clk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
* input pair: W/L = 6/0.3 sets the offset: sigma 5.3 mV over 10 mismatch samples at tt (budget
* 10 mV); input capacitance 6 fF in reset, 17 fF while evaluating (budget about 20 fF)
xm1 di_p inp tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 nf=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
xm2 di_n inn tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 nf=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
* cross-coupled NMOS: W/L = 2/0.15, minimum length for regeneration speed; its offset is divided
* by the pair's gain
xm3 om op di_p vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xm4 op om di_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
* cross-coupled PMOS: W/L = 2/0.15, restore the high side to vdd
xm5 om op vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xm6 op om vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
* precharge switches: W/L = 1/0.15 charge the 10-20 fF nodes within a few ns of the 195 ns reset
xr1 om clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xr2 op clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xr3 di_p clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xr4 di_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
* buffers: two small inverters on each side (0.5/1, then 1/2). The SR latch's input capacitance
* depends on its state (a NAND input with its stack on or off); loading om/op with it directly
* gave a decision-dependent offset of several mV (inputs within +-3 mV gave alternating
* decisions). Both first inverters are in the same state (om, op high) at every clk edge.
xa1n omi om vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
xa1p omi om vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xa2n sn omi vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xa2p sn omi vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xb1n opi op vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
xb1p opi op vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xb2n rn opi vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xb2p rn opi vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
* SR latch, NAND pair with active-low set (sn, from om) and reset (rn, from op): om low sets q = 1.
* NAND: NMOS 1/0.15 in series (two in a stack), PMOS 1/0.15 in parallel; drives the phases
* cell's small input inverter only
xq1 q sn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xq2 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xq3 q sn sq vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xq4 sq qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xr5 qb rn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xr6 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xr7 qb rn sb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xr8 sb q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
.ends comparator
