* int2: second integrator, fully differential, delaying, with the adaptive extra capacitor Cx.
*   p1 : Cs2 samples v1 (held by int1; far plates via p1d), Cd2 is reset, v2 is held for the
*        comparator and the window detector.
*   p2 : v2 += (Cs2/Cf2) v1 - (Cd2/Cf2) Vref y = (x1 - y)/6 V, i.e. x2 += x1/2 - y/2 with v2 = x2/3.
* Units: Ch = 0.05 pF (MIM 4.85 x 4.85 um), one instance a unit, top plate on the summing-node side.
* Cs2 = 7 Ch = 0.35 pF, Cd2 = 2 Ch = 0.1 pF, Cf2 = 12 Ch = 0.6 pF, Cx = 24 Ch = 1.2 pF = 2 Cf2.
* Extra capacitor, per side (summing-node plate cxs*, output plate cxo*):
*   out (lg = 0, rtn = 0): both plates at VCM, held empty.
*   engaged (lg = 1): cxs on the summing node, cxo on the output: joins Cf2 empty, so v2 -> v2/3
*     exactly, and the p2 increment is a third.
*   return (rtn = 1, one p2 after a release): cxs stays on the summing node, cxo goes to VCM, so
*     Cx's charge returns to Cf2 and v2 -> 3 v2 + the increment, exactly. rtn rises before lg falls.
* cxs's path to the summing node is two tgs in parallel (lg OR rtn); its path to VCM two in series
* (lgb AND rtnb), so no gate is needed. rst shorts Cf2 (gainctl holds Cx out and empty then).
* The OTA's summing node for outp is its inn: outp - outn = A (inp - inn).
* Ports: v1p v1n vrefp vrefn vcm v2p v2n bit bitb lg rtn rst ib p1 p1d p2 p2d vdd vss
.subckt int2 v1p v1n vrefp vrefn vcm v2p v2n bit bitb lg rtn rst ib p1 p1d p2 p2d vdd vss
xi1 p1 p1b vdd vss inv
xi2 p1d p1db vdd vss inv
xi3 p2 p2b vdd vss inv
xi4 p2d p2db vdd vss inv
xi5 lg lgb vdd vss inv
xi6 rtn rtnb vdd vss inv
xi7 rst rstb vdd vss inv
* --- positive half: summing node sp (OTA inn), output v2p
xcsp1 sp_n ap sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsp2 sp_n ap sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsp3 sp_n ap sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsp4 sp_n ap sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsp5 sp_n ap sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsp6 sp_n ap sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsp7 sp_n ap sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xs1 ap v1p p1d p1db vdd vss tg
xs2 ap vcm p2d p2db vdd vss tg
xcdp1 sp_n dp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcdp2 sp_n dp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xs3 dp vcm p1d p1db vdd vss tg
xs4 dp mp p2d p2db vdd vss tg
xs5 mp vrefp bit bitb vdd vss tg
xs6 mp vrefn bitb bit vdd vss tg
xs7 sp_n vcm p1 p1b vdd vss tg
xs8 sp_n sp p2 p2b vdd vss tg
xcfp1 sp v2p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcfp2 sp v2p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcfp3 sp v2p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcfp4 sp v2p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcfp5 sp v2p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcfp6 sp v2p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcfp7 sp v2p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcfp8 sp v2p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcfp9 sp v2p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcfp10 sp v2p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcfp11 sp v2p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcfp12 sp v2p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xs9 sp v2p rst rstb vdd vss tg
* Cx: top plate on the summing-node side
xcxp1 cxsp cxop sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcxp2 cxsp cxop sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcxp3 cxsp cxop sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcxp4 cxsp cxop sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcxp5 cxsp cxop sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcxp6 cxsp cxop sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcxp7 cxsp cxop sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcxp8 cxsp cxop sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcxp9 cxsp cxop sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcxp10 cxsp cxop sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcxp11 cxsp cxop sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcxp12 cxsp cxop sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcxp13 cxsp cxop sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcxp14 cxsp cxop sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcxp15 cxsp cxop sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcxp16 cxsp cxop sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcxp17 cxsp cxop sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcxp18 cxsp cxop sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcxp19 cxsp cxop sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcxp20 cxsp cxop sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcxp21 cxsp cxop sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcxp22 cxsp cxop sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcxp23 cxsp cxop sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcxp24 cxsp cxop sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xs10 cxsp sp lg lgb vdd vss tg
xs11 cxsp sp rtn rtnb vdd vss tg
xs12 cxsp cxspi lgb lg vdd vss tg
xs13 cxspi vcm rtnb rtn vdd vss tg
xs14 cxop v2p lg lgb vdd vss tg
xs15 cxop vcm lgb lg vdd vss tg
* --- negative half: summing node sn (OTA inp), output v2n
xcsn1 sn_n an sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsn2 sn_n an sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsn3 sn_n an sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsn4 sn_n an sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsn5 sn_n an sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsn6 sn_n an sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsn7 sn_n an sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xs21 an v1n p1d p1db vdd vss tg
xs22 an vcm p2d p2db vdd vss tg
xcdn1 sn_n dn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcdn2 sn_n dn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xs23 dn vcm p1d p1db vdd vss tg
xs24 dn mn p2d p2db vdd vss tg
xs25 mn vrefn bit bitb vdd vss tg
xs26 mn vrefp bitb bit vdd vss tg
xs27 sn_n vcm p1 p1b vdd vss tg
xs28 sn_n sn p2 p2b vdd vss tg
xcfn1 sn v2n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcfn2 sn v2n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcfn3 sn v2n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcfn4 sn v2n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcfn5 sn v2n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcfn6 sn v2n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcfn7 sn v2n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcfn8 sn v2n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcfn9 sn v2n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcfn10 sn v2n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcfn11 sn v2n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcfn12 sn v2n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xs29 sn v2n rst rstb vdd vss tg
xcxn1 cxsn cxon sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcxn2 cxsn cxon sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcxn3 cxsn cxon sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcxn4 cxsn cxon sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcxn5 cxsn cxon sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcxn6 cxsn cxon sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcxn7 cxsn cxon sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcxn8 cxsn cxon sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcxn9 cxsn cxon sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcxn10 cxsn cxon sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcxn11 cxsn cxon sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcxn12 cxsn cxon sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcxn13 cxsn cxon sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcxn14 cxsn cxon sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcxn15 cxsn cxon sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcxn16 cxsn cxon sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcxn17 cxsn cxon sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcxn18 cxsn cxon sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcxn19 cxsn cxon sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcxn20 cxsn cxon sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcxn21 cxsn cxon sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcxn22 cxsn cxon sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcxn23 cxsn cxon sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcxn24 cxsn cxon sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xs30 cxsn sn lg lgb vdd vss tg
xs31 cxsn sn rtn rtnb vdd vss tg
xs32 cxsn cxsni lgb lg vdd vss tg
xs33 cxsni vcm rtnb rtn vdd vss tg
xs34 cxon v2n lg lgb vdd vss tg
xs35 cxon vcm lgb lg vdd vss tg
* --- the OTA
xota sn sp v2p v2n vcm ib p1 p2 vdd vss ota
* dummies of the drawn block, all on vss: the ring of capacitor units and the input pair's ends
xcdum1 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcdum2 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcdum3 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcdum4 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcdum5 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcdum6 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcdum7 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcdum8 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcdum9 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcdum10 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcdum11 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcdum12 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcdum13 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcdum14 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcdum15 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcdum16 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcdum17 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcdum18 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcdum19 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcdum20 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcdum21 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcdum22 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcdum23 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcdum24 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcdum25 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcdum26 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcdum27 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcdum28 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcdum29 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcdum30 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcdum31 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcdum32 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcdum33 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcdum34 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcdum35 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcdum36 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcdum37 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcdum38 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcdum39 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcdum40 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcdum41 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcdum42 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xmdum1 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
xmdum2 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
.ends int2
