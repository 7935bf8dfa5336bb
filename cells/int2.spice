* int2: second integrator, fully differential, delaying, with the adaptive extra capacitor Cx.
*   p1 : Cs2 samples v1 (held by int1; far plates via p1d), Cd2 is reset, v2 is held for the
*        comparator and the window detector.
*   p2 : v2 += (Cs2/Cf2) v1 - (Cd2/Cf2) Vref y = (x1 - y)/6 V, i.e. x2 += x1/2 - y/2 with v2 = x2/3.
* Units: Ch = 0.05 pF (MIM 4.85 x 4.85 um). Cs2 = 7 Ch = 0.35 pF, Cd2 = 2 Ch = 0.1 pF,
* Cf2 = 12 Ch = 0.6 pF, Cx = 24 Ch = 1.2 pF = 2 Cf2. All from one unit, so ratios are exact.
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
xcsp sp_n ap sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=7
xs1 ap v1p p1d p1db vdd vss tg
xs2 ap vcm p2d p2db vdd vss tg
xcdp sp_n dp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=2
xs3 dp vcm p1d p1db vdd vss tg
xs4 dp mp p2d p2db vdd vss tg
xs5 mp vrefp bit bitb vdd vss tg
xs6 mp vrefn bitb bit vdd vss tg
xs7 sp_n vcm p1 p1b vdd vss tg
xs8 sp_n sp p2 p2b vdd vss tg
xcfp sp v2p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=12
xs9 sp v2p rst rstb vdd vss tg
* Cx: top plate on the summing-node side
xcxp cxsp cxop sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=24
xs10 cxsp sp lg lgb vdd vss tg
xs11 cxsp sp rtn rtnb vdd vss tg
xs12 cxsp cxspi lgb lg vdd vss tg
xs13 cxspi vcm rtnb rtn vdd vss tg
xs14 cxop v2p lg lgb vdd vss tg
xs15 cxop vcm lgb lg vdd vss tg
* --- negative half: summing node sn (OTA inp), output v2n
xcsn sn_n an sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=7
xs21 an v1n p1d p1db vdd vss tg
xs22 an vcm p2d p2db vdd vss tg
xcdn sn_n dn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=2
xs23 dn vcm p1d p1db vdd vss tg
xs24 dn mn p2d p2db vdd vss tg
xs25 mn vrefn bit bitb vdd vss tg
xs26 mn vrefp bitb bit vdd vss tg
xs27 sn_n vcm p1 p1b vdd vss tg
xs28 sn_n sn p2 p2b vdd vss tg
xcfn sn v2n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=12
xs29 sn v2n rst rstb vdd vss tg
xcxn cxsn cxon sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=24
xs30 cxsn sn lg lgb vdd vss tg
xs31 cxsn sn rtn rtnb vdd vss tg
xs32 cxsn cxsni lgb lg vdd vss tg
xs33 cxsni vcm rtnb rtn vdd vss tg
xs34 cxon v2n lg lgb vdd vss tg
xs35 cxon vcm lgb lg vdd vss tg
* --- the OTA
xota sn sp v2p v2n vcm ib p1 p2 vdd vss ota
* estimated wire loads (ideal capacitors, removed when this level is drawn)
cw1 sp vss 20f
cw2 sn vss 20f
cw3 v2p vss 40f
cw4 v2n vss 40f
cw5 sp_n vss 10f
cw6 sn_n vss 10f
cw7 cxsp vss 15f
cw8 cxsn vss 15f
cw9 cxop vss 15f
cw10 cxon vss 15f
.ends int2
