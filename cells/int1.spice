* int1: first integrator of the loop, fully differential, delaying, bottom-plate sampled.
*   p1 : Cs1 samples the input (far plates via p1d), Cd1 is reset to VCM, near plates at VCM (p1);
*        the output v1 is held for the second integrator.
*   p2 : near plates join the summing nodes (p2), far plates go to VCM (Cs1) and to VREFP/VREFN by
*        the bit (Cd1, via p2d): v1 += (Cs1/Cf1) vin - (Cd1/Cf1) Vref y, y = +1 when bit = 1.
* Cu = 0.25 pF (MIM 11.03 x 11.03 um, 2 fF/um^2 with the kit's 0.15 um edge growth): kT/C of
* Cs1 = 0.5 pF is 0.49 nV^2 in band at 105 C. Cs1 = 2 Cu (fsr = 0, +-0.5 V) or Cu (fsr = 1,
* +-1.0 V): the second Cu is held with both plates at VCM when fsr = 1. Cd1 = Cu, Cf1 = 7 Cu:
* v1 = (2/7) x1, <= 0.48 V differential at 0.9 FS. All capacitors are units, so the ratios are exact.
* MIM bottom plates (c1) face the driven side, top plates (c0) the summing node or the output.
* The OTA's summing node for outp is its inn: outp - outn = A (inp - inn).
* Ports: inp inn vrefp vrefn vcm v1p v1n bit bitb fsr rst ib p1 p1d p2 p2d vdd vss
.subckt int1 inp inn vrefp vrefn vcm v1p v1n bit bitb fsr rst ib p1 p1d p2 p2d vdd vss
* local complements of the controls (each inverter drives up to 8 tg pfet gates)
xi1 p1 p1b vdd vss inv
xi2 p1d p1db vdd vss inv
xi3 p2 p2b vdd vss inv
xi4 p2d p2db vdd vss inv
xi5 fsr fsrb vdd vss inv
xi6 rst rstb vdd vss inv
* --- positive half: summing node sp (OTA inn), output v1p
* Cs1a: always in
xcsap sp_n ap sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=1
xs1 ap inp p1d p1db vdd vss tg
xs2 ap vcm p2d p2db vdd vss tg
* Cs1b: in only when fsr = 0 (series tgs = AND, parallel tgs = OR)
xcsbp sp_nb a2p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=1
xs3 a2p a2pi p1d p1db vdd vss tg
xs4 a2pi inp fsrb fsr vdd vss tg
xs5 a2p vcm p2d p2db vdd vss tg
xs6 a2p vcm fsr fsrb vdd vss tg
xs7 sp_nb vcm p1 p1b vdd vss tg
xs8 sp_nb vcm fsr fsrb vdd vss tg
xs9 sp_nb sp_nbi p2 p2b vdd vss tg
xs10 sp_nbi sp fsrb fsr vdd vss tg
* Cd1: DAC, reset in p1, to VREFP (bit = 1) or VREFN (bit = 0) in p2
xcdp sp_n dp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=1
xs11 dp vcm p1d p1db vdd vss tg
xs12 dp mp p2d p2db vdd vss tg
xs13 mp vrefp bit bitb vdd vss tg
xs14 mp vrefn bitb bit vdd vss tg
* shared near plate of Cs1a and Cd1
xs15 sp_n vcm p1 p1b vdd vss tg
xs16 sp_n sp p2 p2b vdd vss tg
* Cf1 = 7 Cu, top plate on the summing node; rst shorts it
xcfp sp v1p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=7
xs17 sp v1p rst rstb vdd vss tg
* --- negative half: summing node sn (OTA inp), output v1n; the DAC takes the opposite reference
xcsan sn_n an sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=1
xs21 an inn p1d p1db vdd vss tg
xs22 an vcm p2d p2db vdd vss tg
xcsbn sn_nb a2n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=1
xs23 a2n a2ni p1d p1db vdd vss tg
xs24 a2ni inn fsrb fsr vdd vss tg
xs25 a2n vcm p2d p2db vdd vss tg
xs26 a2n vcm fsr fsrb vdd vss tg
xs27 sn_nb vcm p1 p1b vdd vss tg
xs28 sn_nb vcm fsr fsrb vdd vss tg
xs29 sn_nb sn_nbi p2 p2b vdd vss tg
xs30 sn_nbi sn fsrb fsr vdd vss tg
xcdn sn_n dn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=1
xs31 dn vcm p1d p1db vdd vss tg
xs32 dn mn p2d p2db vdd vss tg
xs33 mn vrefn bit bitb vdd vss tg
xs34 mn vrefp bitb bit vdd vss tg
xs35 sn_n vcm p1 p1b vdd vss tg
xs36 sn_n sn p2 p2b vdd vss tg
xcfn sn v1n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=7
xs37 sn v1n rst rstb vdd vss tg
* --- the OTA
xota sn sp v1p v1n vcm ib p1 p2 vdd vss ota1
* output load, plates crossed: 0.43 pF each, the loop's crossing near 45 mhz at ss for noise
xclp v1p v1n sky130_fd_pr__cap_mim_m3_1 w=14.5 l=14.5
xcln v1n v1p sky130_fd_pr__cap_mim_m3_1 w=14.5 l=14.5
* estimated wire loads (ideal capacitors, removed when this level is drawn)
cw1 sp vss 20f
cw2 sn vss 20f
cw3 v1p vss 40f
cw4 v1n vss 40f
cw5 sp_n vss 10f
cw6 sn_n vss 10f
cw7 ap vss 10f
cw8 an vss 10f
cw9 dp vss 10f
cw10 dn vss 10f
.ends int1
