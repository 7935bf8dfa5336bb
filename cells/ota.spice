* ota: fully differential folded-cascode OTA with switched-capacitor common-mode feedback.
* Ports: inp inn (summing nodes, CM about 0.8 V), outp outn (outp - outn = A (inp - inn)),
*        vcm (output common-mode reference, 0.8 V), ib (10 uA sunk into this cell's own diode),
*        p1 p2 (non-overlapping CMFB clocks, logic levels 0 / vdd), vdd vss.
* One cell serves both integrators. Currents at tt: input pair 2 x 50 uA, folded cascode
* branches 2 x 29 uA, PMOS sources 2 x 79 uA, bias branches 4 x 10 uA: about 200 uA from vdd.
* Headroom: tail node 0.8 V - Vgs(lvt) ~0.2 V at tt; output per side from ~0.37 V (NMOS cascode
* and sink, Vdsat ~0.14 each) to vdd - ~0.5 V (PMOS source Vsd ~0.34 V, lvt cascode Vdsat ~0.15).
* CMFB: sense caps cc (outputs to cmc, always on) and refresh caps cr, charged to vcm - vcmb in p1
* and put in parallel with cc in p2; cmc drives half of each NMOS sink, vcmb is a replica of the
* nominal sink gate voltage made here from ib, so the output CM settles on vcm.
.subckt ota inp inn outp outn vcm ib p1 p2 vdd vss

* ---------------- bias, all from the 10 uA into ib ----------------
* ib diode: nfet L = 1 for mirror matching; W = 4 puts 10 uA at Vov ~0.13 V, so the 10x tail
* keeps Vdsat ~0.13 V under the 0.35 V tail node at ss, -40 C
xmb0 ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
* 10 uA into the PMOS diode that makes vbp
xmb1 nbp ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
* vbp diode: 1/8 of the width of a PMOS source (same L); the sources run at Vsd ~0.34 V against
* the diode's 1.2 V, so their width carries a 10% allowance for channel-length modulation
xmb2 nbp nbp vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=1 nf=1 as=2.03 ad=2.03 ps=14.58 pd=14.58
* 10 uA from vbp into the vcmb replica diode
xmb3 vcmb nbp vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=1 nf=1 as=2.03 ad=2.03 ps=14.58 pd=14.58
* vcmb: CMFB bias level, a replica of the sink (same L, same current density as ib diode)
xmb4 vcmb vcmb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
* 10 uA from vbp into the NMOS cascode bias stack
xmb5 nbnc nbp vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=1 nf=1 as=2.03 ad=2.03 ps=14.58 pd=14.58
* vbnc: lvt diode at the cascode's current density over a narrow sink replica (W/4 of density),
* which holds the sinks' drains ~0.1 V above their Vdsat
xmb6 nbnc nbnc nbnca vss sky130_fd_pr__nfet_01v8_lvt w=1.7 l=0.5 nf=1 as=0.493 ad=0.493 ps=3.98 pd=3.98
xmb7 nbnca nbnc vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
* 10 uA pulled from the PMOS cascode bias stack
xmb8 nbpc ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
* vbpc: lvt diode at a low current density (W/L = 1.5 at 10 uA against 40 at 29 uA for the
* cascodes), so its Vsg exceeds the cascodes' Vsg by ~0.34 V: the PMOS sources' Vsd, just
* over their Vdsat ~0.18 V
xmb9 nbpc nbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=2 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58

* ---------------- main path ----------------
* tail: 10x the ib diode, 100 uA
xm0 tail ib vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=1 as=11.6 ad=11.6 ps=80.58 pd=80.58
* input pair: lvt for headroom at 0.8 V CM; W*L = 100 um^2 each for the first integrator's
* flicker noise; L = 2 halves the drain conductance (DC gain) and the drain junction on the
* folding node against L = 1; W/L = 25 at 50 uA is still near weak inversion
xm1 fn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=50 l=2 nf=1 as=14.5 ad=14.5 ps=100.58 pd=100.58
xm2 fp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=50 l=2 nf=1 as=14.5 ad=14.5 ps=100.58 pd=100.58
* PMOS sources: ~79 uA each (50 into the pair, ~29 into the cascode branch), Vdsat ~0.18 V;
* W = 62 rather than 8 x 7 = 56 for the channel-length modulation (see the vbp diode), which puts
* the CMFB control on vcmb at tt (no common-mode offset)
xm3 fn nbp vdd vdd sky130_fd_pr__pfet_01v8 w=62 l=1 nf=1 as=17.98 ad=17.98 ps=124.58 pd=124.58
xm4 fp nbp vdd vdd sky130_fd_pr__pfet_01v8 w=62 l=1 nf=1 as=17.98 ad=17.98 ps=124.58 pd=124.58
* PMOS cascodes: 30 uA, lvt for headroom; L = 0.5 for gm*ro (DC gain) while keeping the folding
* node's pole well above the hold-phase crossover
xm5 outn nbpc fn vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
xm6 outp nbpc fp vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
* NMOS cascodes: lvt for output swing down to ~0.4 V
xm7 outn nbnc sn vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 nf=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
xm8 outp nbnc sp vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 nf=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
* NMOS sinks, 30 uA each: half on the ib mirror, half on the CMFB control cmc
xm9 sn ib vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
xm10 sp ib vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
xm11 sn cmc vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
xm12 sp cmc vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 as=1.74 ad=1.74 ps=12.58 pd=12.58

* ---------------- switched-capacitor CMFB ----------------
* clock complements (small inverters)
xi1n p1b p1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
xi1p p1b p1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xi2n p2b p2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
xi2p p2b p2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
* sense caps, 98 fF each: ~3x the CMFB sinks' gate load on cmc, so ~3/4 of the output CM reaches
* the sink gates
xccp outp cmc sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xccn outn cmc sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* refresh caps, 50 fF each: half the sense caps, an error cut to ~2/3 per clock period
xcrp crpo crpg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcrn crno crng sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* switches: small transmission gates (50 fF through a few kOhm settles in ns)
* p1: output plates to vcm, gate plates to vcmb
xs1n crpo p1 vcm vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
xs1p crpo p1b vcm vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xs2n crno p1 vcm vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
xs2p crno p1b vcm vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xs3n crpg p1 vcmb vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
xs3p crpg p1b vcmb vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xs4n crng p1 vcmb vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
xs4p crng p1b vcmb vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
* p2: output plates to the outputs, gate plates to cmc
xs5n crpo p2 outp vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
xs5p crpo p2b outp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xs6n crno p2 outn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
xs6p crno p2b outn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xs7n crpg p2 cmc vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
xs7p crpg p2b cmc vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xs8n crng p2 cmc vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
xs8p crng p2b cmc vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
.ends ota
