int1_ac: stability of the first integrator's OTA in its own load, integration phase p2 and hold phase p1
* Condition {fsr}: Cs1 = 0.5 pF (fsr = 0, +-0.5 V range) or 0.25 pF (fsr = 1, +-1.0 V range).
* p2: X sees Cf1 = 1.75 pF to the output, Cs1 and Cd1 = 0.25 pF (far plates to VCM through tgs);
*     the outputs carry the OTA's own CMFB caps, int1's crossed load (2 x 0.43 pF), 50 fF of wiring.
* p1: X sees Cf1 only; the output drives INT2's Cs2 = 0.35 pF (far plate to VCM through a tg).
* Figures: ugbw_mhz (differential loop, p2), pm_p2_deg, pm_p1_deg, ugbw_p1_mhz,
*          pm_deg = the lower of pm_p2_deg and pm_p1_deg, cm_pm_deg (CM loop, lower of p1 and p2);
*          noise_inband_nv2, noise_folded_nv2, noise_ota_nv2 from estam.int1_noise (.noise in p2).
*
* Method. Differential loop: broken at the OTA outputs with Tian's double injection (a series
* voltage source and a shunt current source on each output, driven differentially), exact for a
* single loop whatever the impedances on both sides:
*   Tv = -v(pin)/v(load) (voltage run), Ti = -i(out of pin)/i(into load) (current run),
*   T = (Tv*Ti - 1)/(Tv + Ti + 2).
* Common-mode loop: the SC CMFB closes inside the cell (outputs -> sense caps -> cmc -> sinks), so a
* break at the pins does not cut it; its return ratio is taken at the CMFB sinks instead (below).
* Bench fixtures, not part of the circuit:
*   - resistors across each Cf (output to X) give X a DC operating point: 1 TOhm (open) in the
*     transient, 10 MOhm in the AC runs, where they must win over the off switches' leakage at
*     105 C; their corner with Cf (27 kHz for 0.6 pF) is three decades below the crossovers.
*   - the SC CMFB has no DC path: a clocked transient runs first, the settled CMFB control voltage
*     xdut.cmc is read from it, and for the AC analysis the node is held by a bleed from a bench
*     source. The bleed is 100 MOhm, not 1 TOhm: the off CMFB switches leak into cmc (~1e-11 A
*     at 27 C, far more at 105 C) and a 1 TOhm bleed does not hold the node against them. Its
*     pole (~5 kHz on ~0.3 pF) is far below the crossovers (tens of MHz). The source starts at the settled value and is trimmed by bisection so
*     that the AC operating point has the transient's output common mode (the CM gain from cmc to
*     the outputs is ~60 dB, so a reading error of 1 mV would otherwise move the outputs by ~1 V).
*   - phases are held static for each AC run (the state of the phase analysed).
*   - ib comes from the bias cell itself.
*   - clocks p1, p2 and the tg gate levels come from bench sources through 200 Ohm (no phases cell
*     yet); the p1d/p2d switches share the p1/p2 levels.

* ---- supplies, references, bias ----
vsup vsups 0 {vdd}
rsup vsups vdd 1
vvcm vcms 0 {vcm}
rvcm vcms vcm 100
* bench fixture for ib: 10 uA with 10 MOhm in parallel
* ib from the bias cell (the real reference current at this corner); its other outputs are
* loaded by consumer-like diodes
xbias ib ib_2 ib_d ib_c vdd 0 bias
xl2 ib_2 ib_2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xl3 ib_d ib_d 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xl4 ib_c ib_c 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

* ---- clocks: dc value = static level for AC (set per phase in .control); pulse for the transient
vphi1 phi1s 0 dc 0 pulse(0 {vdd} 0 1n 1n 185n 390.625n)
vphi1b phi1bs 0 dc {vdd} pulse({vdd} 0 0 1n 1n 185n 390.625n)
vphi2 phi2s 0 dc {vdd} pulse(0 {vdd} 195.3125n 1n 1n 185n 390.625n)
vphi2b phi2bs 0 dc 0 pulse({vdd} 0 195.3125n 1n 1n 185n 390.625n)
rphi1 phi1s p1 200
rphi1b phi1bs p1b 200
rphi2 phi2s p2 200
rphi2b phi2bs p2b 200
* ---- the OTA; its outputs opin/onin are the break point
xdut xp xn opin onin vcm ib p1 p2 vdd 0 ota1
* on-resistance of the integrators' input and reference switches (a tg cell, on), swept over
* 0.3-1.3 V with 10 mV across it after the AC runs: figure ron_max_kohm (budget 10 kohm)
vron_a ron_a 0 0.8
vron_t ron_a ron_b 0.01
xron ron_b ron_a vdd 0 vdd 0 tg
* loop-breaking fixture (Tian): series voltage and shunt current injection at each output
vijp lp opin dc 0 ac 0
vijn ln onin dc 0 ac 0
iijp 0 opin dc 0 ac 0
iijn 0 onin dc 0 ac 0
* CM loop fixture (return ratio of the CMFB sinks xm11/xm12): an AC test current drawn from each
* sink drain and a bench VCCS that cancels the sinks' own gm*v(cmc) (AC only: it is driven through
* an ideal buffer and a 1e-4 Hz high-pass; its gain is 0 until the AC run and set to the sinks'
* operating-point gm). T_cm = -gm*v(cmc)/i_test.
itcp xdut.sp 0 dc 0 ac 0
itcn xdut.sn 0 dc 0 ac 0
ecmb cmb 0 xdut.cmc 0 1
ccmb cmb cmh 1e-18
rcmb cmh 0 1e9 noisy=0
gcnp 0 xdut.sp cmh 0 0
gcnn 0 xdut.sn cmh 0 0
* CMFB control hold for AC (bench fixture; value trimmed in .control; 1e15 Ohm = open in the transient)
vbl bl 0 0.7
rbl xdut.cmc bl 1e15 noisy=0

* ---- INT1, side p: X = xp, fed back from the output ln (outn); side n mirrors it
* nominal cs1 for the noise gain ((cs1 + cd1)/cs1)^2
.csparam cs1_pf = {fsr == 1 ? 0.25 : 0.5}
* Cf1 = 1.75 pF, top plate on X
xcfp xp ln sky130_fd_pr__cap_mim_m3_1 w=29.58 l=29.58
xcfn xn lp sky130_fd_pr__cap_mim_m3_1 w=29.58 l=29.58
* bench fixture: DC path across Cf
rfp ln xp 1e12 noisy=0
rfn lp xn 1e12 noisy=0
* Cs1 = 0.5 pF (fsr = 0) or 0.25 pF (fsr = 1): X plate to X in p2, to VCM in p1; far plate to VCM
* (zero input) in both phases
xsa1p xp asp p2 p2b vdd 0 tg
xsa2p asp vcm p1 p1b vdd 0 tg
xcsp asp bsp sky130_fd_pr__cap_mim_m3_1 w={fsr == 1 ? 11.18 : 15.81} l={fsr == 1 ? 11.18 : 15.81}
xsb1p bsp vcm p1 p1b vdd 0 tg
xsb2p bsp vcm p2 p2b vdd 0 tg
xsa1n xn asn p2 p2b vdd 0 tg
xsa2n asn vcm p1 p1b vdd 0 tg
xcsn asn bsn sky130_fd_pr__cap_mim_m3_1 w={fsr == 1 ? 11.18 : 15.81} l={fsr == 1 ? 11.18 : 15.81}
xsb1n bsn vcm p1 p1b vdd 0 tg
xsb2n bsn vcm p2 p2b vdd 0 tg
* Cd1 = 0.25 pF: same switches; far plate to VCM (a reference in the modulator, both low impedance)
xda1p xp adp p2 p2b vdd 0 tg
xda2p adp vcm p1 p1b vdd 0 tg
xcdp adp bdp sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xdb1p bdp vcm p1 p1b vdd 0 tg
xdb2p bdp vcm p2 p2b vdd 0 tg
xda1n xn adn p2 p2b vdd 0 tg
xda2n adn vcm p1 p1b vdd 0 tg
xcdn adn bdn sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xdb1n bdn vcm p1 p1b vdd 0 tg
xdb2n bdn vcm p2 p2b vdd 0 tg
* output load in p1: INT2's Cs2 = 0.35 pF on the output through its p1 tg, far plate to VCM
* through its p1d tg (p1 level here); in p2 the INT2 sampling tgs are open
xo1p lp ap2 p1 p1b vdd 0 tg
xocp ap2 bp2 sky130_fd_pr__cap_mim_m3_1 w=13.23 l=13.23
xo2p bp2 vcm p1 p1b vdd 0 tg
xo3p ap2 vcm p2 p2b vdd 0 tg
xo1n ln an2 p1 p1b vdd 0 tg
xocn an2 bn2 sky130_fd_pr__cap_mim_m3_1 w=13.23 l=13.23
xo2n bn2 vcm p1 p1b vdd 0 tg
xo3n an2 vcm p2 p2b vdd 0 tg
* int1's differential load: two mims, plates crossed
xclp lp ln sky130_fd_pr__cap_mim_m3_1 w=14.5 l=14.5
xcln ln lp sky130_fd_pr__cap_mim_m3_1 w=14.5 l=14.5
* wiring on each output, 50 fF (estimate, ideal capacitor)
cwp lp 0 50f
cwn ln 0 50f

.save @m.xdut.xm12.msky130_fd_pr__nfet_01v8[gm] v(vsups) v(xp) v(xn) v(opin) v(onin) v(lp) v(ln) v(xdut.cmc) i(vijp) i(vijn)

.control
set noaskquit
* ---- 1. clocked transient: the settled CMFB control voltage and output common mode
tran 0.5n 15.625u 0 20n
let cmcset = -1
let cmcprev = -1
let vocset = -1
meas tran cmcset avg v(xdut.cmc) from=14.84375u to=15.625u
meas tran cmcprev avg v(xdut.cmc) from=14.0625u to=14.84375u
let vocv = (v(opin)+v(onin))/2
meas tran vocset avg vocv from=14.84375u to=15.625u
let vddv = v(vsups)[0]
let dcmc = abs(cmcset - cmcprev)
if cmcset < 0
  echo "error: the transient did not run to its end"
  quit 1
end
if dcmc > 2m
  echo "error: CMFB control not settled in the transient"
  quit 1
end
echo info: settled cmc $&cmcset V, output CM $&vocset V
set vdd = "$&vddv"
set vocs = "$&vocset"
set cmcs = "$&cmcset"
alter rbl = 1e9
alter rfp = 1e7
alter rfn = 1e7
* ---- 2. the two phases, p2 then p1; each: trim the bleed, 4 AC runs (ac1..ac4), figures
set ph = 2
while $ph >= 1
  if $ph = 2
    alter @vphi1[dc] = 0
    alter @vphi1b[dc] = $vdd
    alter @vphi2[dc] = $vdd
    alter @vphi2b[dc] = 0
  else
    alter @vphi1[dc] = $vdd
    alter @vphi1b[dc] = 0
    alter @vphi2[dc] = 0
    alter @vphi2b[dc] = $vdd
  end
  * bisection of the bleed source: AC operating point at the transient's output CM
  let blo = $cmcs - 0.6
  let bhi = $cmcs + 0.6
  set blo = "$&blo"
  set bhi = "$&bhi"
  repeat 26
    let bm = ($blo + $bhi)/2
    set bm = "$&bm"
    alter @vbl[dc] = $bm
    op
    let voc = (v(opin)+v(onin))/2
    if voc > $vocs
      set blo = $bm
    else
      set bhi = $bm
    end
  end
  if $ph = 2
    set blp2 = $bm
  end
  let vocchk = abs(voc - $vocs)
  if vocchk > 20m
    echo "error: AC operating point off the settled output CM by" $&vocchk
    quit 1
  end
  destroy all
  let gmcm = @m.xdut.xm12.msky130_fd_pr__nfet_01v8[gm]
  set gmcm = "$&gmcm"
  * differential: Tv (ac1) then Ti (ac2)
  alter @vijp[acmag] = 1
  alter @vijn[acmag] = 1
  alter @vijn[acphase] = 180
  ac dec 40 1k 3g
  alter @vijp[acmag] = 0
  alter @vijn[acmag] = 0
  alter @iijp[acmag] = 1
  alter @iijn[acmag] = 1
  alter @iijn[acphase] = 180
  ac dec 40 1k 3g
  alter @iijp[acmag] = 0
  alter @iijn[acmag] = 0
  * common mode: return ratio of the CMFB sinks (ac3)
  alter ccmb = 1e-6
  alter @gcnp[gain] = $gmcm
  alter @gcnn[gain] = $gmcm
  alter @itcp[acmag] = 1
  alter @itcn[acmag] = 1
  ac dec 40 1k 3g
  alter @itcp[acmag] = 0
  alter @itcn[acmag] = 0
  alter @gcnp[gain] = 0
  alter @gcnn[gain] = 0
  alter ccmb = 1e-18
  * Tian: Tv = -v(pins)/v(loads); Ti = (2 - il)/il, il = current into the loads (2 A injected)
  let tvd = -(ac1.opin-ac1.onin)/(ac1.lp-ac1.ln)
  let ild = -(ac2.vijp#branch-ac2.vijn#branch)
  let tid = (2 - ild)/ild
  let td = (tvd*tid - 1)/(tvd + tid + 2)
  let tc = -$gmcm*ac3.xdut.cmc
  let tddb = db(td)
  let tdph = 180/pi*cph(td)
  let tcdb = db(tc)
  let tcph = 180/pi*cph(tc)
  let fud = -1
  let fuc = -1
  let phd = 0
  let phc = 0
  meas ac fud when tddb=0 fall=1
  meas ac phd find tdph at=fud
  meas ac fuc when tcdb=0 fall=1
  meas ac phc find tcph at=fuc
  if fud < 0
    echo "error: differential loop gain has no unity crossing in 1 kHz - 3 GHz, phase" $ph
    quit 1
  end
  if fuc < 0
    echo "error: common-mode loop gain has no unity crossing in 1 kHz - 3 GHz, phase" $ph
    quit 1
  end
  let fudm = fud/1e6
  let fucm = fuc/1e6
  let pmd = 180 + phd
  let pmc = 180 + phc
  if $ph = 2
    set fud2 = "$&fudm"
    set pmd2 = "$&pmd"
    set fuc2 = "$&fucm"
    set pmc2 = "$&pmc"
  else
    set fud1 = "$&fudm"
    set pmd1 = "$&pmd"
    set fuc1 = "$&fucm"
    set pmc1 = "$&pmc"
  end
  let phn = $ph - 1
  set ph = "$&phn"
end
* ---- 3. figures
let ugbw_mhz = $fud2
let ugbw_p1_mhz = $fud1
let pm_p2_deg = $pmd2
let pm_p1_deg = $pmd1
let pm_deg = pm_p2_deg
if pm_p1_deg < pm_p2_deg
  let pm_deg = pm_p1_deg
end
let cm_pm_deg = $pmc2
if $pmc1 < $pmc2
  let cm_pm_deg = $pmc1
end
print ugbw_mhz pm_deg cm_pm_deg pm_p2_deg pm_p1_deg ugbw_p1_mhz
* ---- 4. noise of the summing nodes in p2, every generator's spectrum to noise.raw (estam.int1_noise)
alter @vphi1[dc] = 0
alter @vphi1b[dc] = $vdd
alter @vphi2[dc] = $vdd
alter @vphi2b[dc] = 0
alter @vbl[dc] = $blp2
save all
noise v(xp,xn) vijp dec 20 1 1g 1
setplot previous
set filetype = ascii
write noise.raw
echo "cs1_pf = $&const.cs1_pf" > noise_caps.txt
destroy all
save v(ron_a) vron_t#branch
dc vron_a 0.3 1.3 0.05
if length(v(ron_a)) lt 21
  echo "error: the switch on-resistance sweep did not run"
  quit 1
end
let ron = 0.01/abs(vron_t#branch)
let ron_max_kohm = vecmax(ron)/1000
print ron_max_kohm
echo info: CM loop crossings p2 $fuc2 MHz p1 $fuc1 MHz, CM margins p2 $pmc2 deg p1 $pmc1 deg
.endc
.end
