.subckt ota inp inn outp outn vcm ib p1 p2 vdd vss

* bias, all from the 10 uA into ib
* ib diode: l = 1 like every mirror of it
xmb0 ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
* 40 uA into the vbp diode: four separate units, so its mismatch is half that of one
xmb1a nbp ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmb1b nbp ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmb1c nbp ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmb1d nbp ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
* vbp diode: four units, each 1/9.39 of a source (about 84 uA there at its lower vsd)
xmb2a nbp nbp vdd vdd sky130_fd_pr__pfet_01v8 w=11.29 l=1 nf=1 as=3.274 ad=3.274 ps=23.16 pd=23.16
xmb2b nbp nbp vdd vdd sky130_fd_pr__pfet_01v8 w=11.29 l=1 nf=1 as=3.274 ad=3.274 ps=23.16 pd=23.16
xmb2c nbp nbp vdd vdd sky130_fd_pr__pfet_01v8 w=11.29 l=1 nf=1 as=3.274 ad=3.274 ps=23.16 pd=23.16
xmb2d nbp nbp vdd vdd sky130_fd_pr__pfet_01v8 w=11.29 l=1 nf=1 as=3.274 ad=3.274 ps=23.16 pd=23.16
* 10 uA from vbp into the vcmb replica diode
xmb3 vcmb nbp vdd vdd sky130_fd_pr__pfet_01v8 w=11.29 l=1 nf=1 as=3.274 ad=3.274 ps=23.16 pd=23.16
* vcmb: sink replica at its current density
xmb4 vcmb vcmb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
* 10 uA from vbp into the nmos cascode bias stack
xmb5 nbnc nbp vdd vdd sky130_fd_pr__pfet_01v8 w=11.29 l=1 nf=1 as=3.274 ad=3.274 ps=23.16 pd=23.16
* vbnc: sinks at vds ~0.29 v (vdsat 0.17) at ss 105 c; sized up for matching
xmb6 nbnc nbnc nbnca vss sky130_fd_pr__nfet_01v8_lvt w=3.4 l=1 nf=1 as=0.986 ad=0.986 ps=7.38 pd=7.38
xmb7 nbnca nbnc vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=2 nf=1 as=0.435 ad=0.435 ps=3.58 pd=3.58
* 10 uA into the pmos cascode bias diode
xmb8 nbpc ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
* vbpc: sources at vsd ~0.28 v (vdsat 0.17) at ss 105 c; 32 um^2 for matching
xmb9 nbpc nbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58

* main path
* tail: 11x the ib diode, 110 uA (extracted int2's charge return: ugbw 28 mhz at the worst crossing)
xm0 tail ib vss vss sky130_fd_pr__nfet_01v8 w=44 l=1 nf=1 as=12.76 ad=12.76 ps=88.58 pd=88.58
* input pair: 0.19 pf a gate on the summing node (0.5 at 50/2), w/l 40 for gm; offset is the mirrors'
xm1 fn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=2 as=11.6 ad=5.8 ps=81.16 pd=40.58
xm2 fp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=2 as=11.6 ad=5.8 ps=81.16 pd=40.58
* pmos sources: 84 uA, tail half plus the cascodes' 29; vdsat 0.17 v at ss 105 c; two fingers halve the folding-node drain
xm3 fn nbp vdd vdd sky130_fd_pr__pfet_01v8 w=106 l=1 nf=2 as=30.74 ad=15.37 ps=213.2 pd=106.6
xm4 fp nbp vdd vdd sky130_fd_pr__pfet_01v8 w=106 l=1 nf=2 as=30.74 ad=15.37 ps=213.2 pd=106.6
* pmos cascodes: 30 uA; l = 0.65 trades gm*ro against the folding-node pole
xm5 outn nbpc fn vdd sky130_fd_pr__pfet_01v8_lvt w=26 l=0.65 nf=2 as=3.77 ad=7.54 ps=26.58 pd=53.16
xm6 outp nbpc fp vdd sky130_fd_pr__pfet_01v8_lvt w=26 l=0.65 nf=2 as=3.77 ad=7.54 ps=26.58 pd=53.16
* nmos cascodes: lvt, vdsat 0.14 v at ss 105 c, for output swing
xm7 outn nbnc sn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
xm8 outp nbnc sp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
* nmos sinks, 30 uA each: half on the ib mirror, half on the cmfb control cmc
xm9 sn ib vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
xm10 sp ib vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
xm11 sn cmc vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
xm12 sp cmc vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 as=1.74 ad=1.74 ps=12.58 pd=12.58

* switched-capacitor cmfb
* clock complements; nfet l 0.18 here and below (0.15 bin: 20 newton iterations a point at ff -40 c)
xi1n p1b p1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.18 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
xi1p p1b p1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xi2n p2b p2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.18 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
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
xs1n crpo p1 vcm vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.18 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
xs1p crpo p1b vcm vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xs2n crno p1 vcm vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.18 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
xs2p crno p1b vcm vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xs3n crpg p1 vcmb vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.18 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
xs3p crpg p1b vcmb vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xs4n crng p1 vcmb vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.18 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
xs4p crng p1b vcmb vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
* p2: output plates to the outputs, gate plates to cmc
xs5n crpo p2 outp vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.18 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
xs5p crpo p2b outp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xs6n crno p2 outn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.18 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
xs6p crno p2b outn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xs7n crpg p2 cmc vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.18 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
xs7p crpg p2b cmc vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xs8n crng p2 cmc vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.18 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
xs8p crng p2b cmc vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
.ends ota
