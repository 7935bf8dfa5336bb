* schmitt: one trigger of the window detector, a comparator with internal hysteresis.
* Ports: in (one side of v2, 0.5-1.2 V), ref (ladder tap, 0.86 or 1.00 V, high impedance),
*        out (logic, high when in > ref), ib (bias line: the gate of the window's 10 uA diode,
*        5/2; each trigger mirrors its 5 uA tail from it), vdd, vss.
* Topology: nmos pair m1/m2 into pmos diodes m3/m6 with cross-coupled pmos m4/m7 (positive
* feedback, alpha = (W/L)cross/(W/L)diode = 1.6): it trips at about +13 mV rising and -13 mV
* falling at tt (+-9 at ss -40 C, +-17 at ss 105 C), 26 mV of hysteresis, for noise only.
* m8-m11 turn the two load currents into one rail-to-rail node o1; inverters make the output.
* Speed: a latched side swings about 1 V, slewed by the small excess current near the trip
* point, so the load devices are kept short (L = 0.7) to keep those nodes light: 58 ns (tt) to
* 63 ns (ss, 105 C) for 10 mV beyond the trip point (L = 0.5 gave 40 ns but 30% more offset).
* Headroom (ss, 1.62 V, -40 C): pair source about 0.17 V at ref = 0.86 V; diode loads at
* Vsg about 1.18 V leave the pair drains at 0.44 V, still 0.14 V above the source at ref = 1.00 V.
* Offset: pair 1.5 mV sigma; the pmos ratios (m4/m6 rising, m7/m3 falling) add about 3 mV
* to each trip point: 2.2 mV sigma in the centre, 3.7 mV in each trip point (10 samples, ss -40 C).
.subckt schmitt in ref out ib vdd vss
* tail: 2.5/2 against the window's 5/2 diode -> 5 uA; long L for output resistance and matching
xm5 tail ib vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 nf=1 as=0.725 ad=0.725 ps=5.58 pd=5.58
* input pair: 2.5 uA each at W/L = 10 keeps it in weak inversion (most gm/I, so the loads'
* mismatch is divided down); 10 um^2 each gives sigma(Vt) = 3.36 mV*um/sqrt(10) = 1.06 mV
xm1 a in tail vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
xm2 b ref tail vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
* diode loads: W/L = 5 keeps Vsg low (headroom for the pair at 1.62 V); L = 0.7, 2.45 um^2,
* a compromise between matching (3.7 mV sigma(Vt)) and the latch nodes' capacitance (speed)
xm3 a a vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.7 nf=1 as=1.015 ad=1.015 ps=7.58 pd=7.58
xm6 b b vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.7 nf=1 as=1.015 ad=1.015 ps=7.58 pd=7.58
* cross-coupled loads: 5.6/0.7 against the 3.5/0.7 diodes, alpha = 1.6 sets the hysteresis
xm4 a b vdd vdd sky130_fd_pr__pfet_01v8 w=5.6 l=0.7 nf=1 as=1.624 ad=1.624 ps=11.78 pd=11.78
xm7 b a vdd vdd sky130_fd_pr__pfet_01v8 w=5.6 l=0.7 nf=1 as=1.624 ad=1.624 ps=11.78 pd=11.78
* second stage: m8 copies side a's diode current into the nmos mirror m10/m11, m9 copies
* side b's; o1 is pulled low when side a (in) carries more. Half the diodes' width (1:2), so
* the second stage draws 2.5 uA, and only while in > ref.
xm8 c a vdd vdd sky130_fd_pr__pfet_01v8 w=1.75 l=0.7 nf=1 as=0.5075 ad=0.5075 ps=4.08 pd=4.08
xm9 o1 b vdd vdd sky130_fd_pr__pfet_01v8 w=1.75 l=0.7 nf=1 as=0.5075 ad=0.5075 ps=4.08 pd=4.08
* nmos mirror 1/1: the mirrored 2.5 uA pulls o1 fully down against m9's off current
xm10 c c vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xm11 o1 c vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
* output: o1 low when in > ref; one inverter gives the polarity, a pair of minimum
* inverters after it sharpens the edge for the OR gate of the window (3 inversions in all)
xi1n o2 o1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xi1p o2 o1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xi2n o3 o2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xi2p o3 o2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xi3n out o3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xi3p out o3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
.ends schmitt
