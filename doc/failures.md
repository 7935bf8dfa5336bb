# Design failures

Each failure met while designing ESTAM, with its cause and fix. Newest last. "Open" marks a
failure whose fix is not done yet; it also stands in `signoff/pending` where it misses a row.

## Comparator (cells/comparator.spice)

- **Decisions alternated within +-3 mV.** With the NAND SR latch wired straight to the
  StrongARM outputs, inputs within +-3 mV gave alternating decisions. Cause: the NAND inputs
  load the two StrongARM outputs unequally, depending on the latch's state, so the latch's
  own state biased the next decision. Fix: a small inverter on each side between the
  StrongARM and the latch; a fine input scan then shows no hysteresis.
- **1 mV decisions came out wrong in the bench.** Cause: ngspice's default reltol of 1e-3 is
  about 1.8 mV on a 1.8 V node, coarser than the input. Fix: `reltol=1e-5 vntol=1e-8` and
  gear integration in the comparator's bench (`benches/comp_tb.sp`).

## Phase generator (cells/phases.spice)

- **Late-phase delay spread.** A chain of long-channel inverters gave 1.3-3.2 ns of delay
  from p1's to p1d's falling edge across the corners. A kit poly resistor and MIM capacitor RC
  gives 1.6-3.6 ns (2.45 ns at tt): still outside the 2-3 ns budget at the extremes (1.64 ns at
  ff_cold, 3.62 ns at ss_hot). Open: the smallest phase gap stays above 5.4 ns at every corner,
  so nothing overlaps; the budget, not a row, is missed.

## Bias (cells/bias.spice)

- **Low reference current.** The first resistor length (47 um) gave 6.7 uA at tt. Cause: the
  sheet resistance with the kit's head resistance was higher than estimated. Fix: 36 um, 9.95 uA.

## Benches

- **Helper measures printed as figures.** ngspice prints each `meas` result as
  `name = value`, which the sign-off command judges as a figure. Fix: measures that are only
  steps to a figure are redirected to `/dev/null`.

## OTA (cells/ota.spice)

- **Output common mode could not reach VCM.** PMOS current sources at L = 0.5 um ran 25 % under
  their mirror ratio (channel-length modulation: diode at 1.2 V against 0.3 V across the
  sources). Fix: L = 1 um, width 56 -> 62 um.
- **Cascodes in triode.** A cascode bias made from a regular pfet (|Vth| about 1.0 V) could not
  reach the gate level needed; the sources sat at 0.85 V and the cascodes left saturation. Fix:
  lvt cascodes biased by a low-density lvt diode.
- **DC gain 57.8 dB at tt**, under the 60 dB budget. Cause: low gm*ro of the lvt cascodes at
  L = 0.35 um and the input pair's drain conductance at L = 1 um. Fix: input pair 50/2 um,
  cascodes 20/0.5 um: 61.4 dB.
- **50 dB edge at ss_hot.** The edge probe gives +-0.594 V at ss_hot against the +-0.6 V budget.
  Open (budget only): the rows that rest on it (swing_low_supply, detector_margin) are judged
  against the measured edge itself.

## Window detector (cells/schmitt.spice, cells/window.spice)

- **Trigger too slow**: 107-118 ns for 10 mV overdrive, over the 100 ns budget. Cause: the
  latched load node swings about 1 V on a small excess current, with L = 1 um loads and a 4 uA
  tail. Fix: L = 0.7 um loads, a 1:2 output mirror and a 5 uA tail: 58-63 ns.
- **Levels 30 mV outside VH/VL** with taps at 1.01/0.85 V. Cause: each trigger's own +-13 mV
  hysteresis adds about 26 mV of v2 outward. Fix: a 50-unit ladder with taps at 1.00/0.86 V:
  426/93 mV at tt.
- Still weak: PMOS load mismatch can shrink one trigger's own hysteresis to about 5 mV in a
  sample; at ss, -40 C the input pair's drains sit only 0.14 V above its source.

## Modulator benches

- **Stability bench fixtures (int1_ac, int2_ac).** A 1 Tohm bleed on the CMFB control node lost
  to the off switches' leakage (and at 105 C the +-0.3 V trim range was too narrow): 100 Mohm and
  a +-0.6 V bisection on the output common mode. A 1 GH inductor across Cf stopped ff_cold with
  "timestep too small": resistors (1 Tohm in the transient, 10 Mohm in the AC runs). A
  common-mode break at the pins measured a flat -28 dB because the CMFB loop closes inside the
  cell: its return ratio is taken at the CMFB sinks. A crashed transient read a settled control
  of 0 V and passed: values now start at -1 and are checked. ngspice numbers its plots across op
  and ac runs, so fixed plot names pointed at the wrong runs: `destroy all` before each phase.
- **Helper figures in the detector bench.** `<` and `>` in `.control` are redirects (use `lt`,
  `gt`); `{vdd}` is not substituted inside `.control` (read `v(vdd)`); `let vec[i] = x` with a
  variable index does nothing (separate variables).
- **A full-modulator run took 15 minutes or more.** Causes: the transient's step was capped at
  its 2 ns print step; gear integration; the edge probe's clock ran half a cycle off the
  modulator's, doubling the clusters of time points at edges; Sparse instead of KLU. Fixes: a
  20 ns print step, trapezoidal integration, abstol 0.1 nA and trtol 20 (the same bits and v2
  to three digits as the defaults over 48 cycles), KLU (identical results), the probe's clock
  timed with the modulator's: 5.3 minutes at tt on one core. Still over the 4-minute budget.
  Two other options were tried and dropped because they changed the waveforms: device bypass
  (v2 3 % off) and chgtol 0.1 pC (a different bit in the first cycles).

## Detector mismatch bench (benches/det_mc.sp)

- **DC edge sweep would not converge**: with 100 Mohm feedback and the off reset tg on the
  summing node, Newton fell back to gmin stepping at most points, 1.5-3 min a run. Fix: the reset
  tg is left out of the DC edge section (it only leaks; the edges stay within 4.5 mV of the
  transient probe's), buffered 1 Mohm feedback and 10 kohm inputs.
- **The OTA section slowed the window's transient 2.2x** (every device is evaluated at every
  time point, static or not). Fix: bench clocks for the OTA's CMFB instead of the phases cell.
- **A slow transient ramp in place of the DC sweep lagged** (Rf Cf = 60 us) and skewed the edges
  by 3-5 mV. Fix: a true DC sweep.
- **Margin spread at ss_hot, 105 C**: 5 mismatch samples gave clip_margin_mv of 117-225 mV
  (sigma 47 mV, from mismatch inside the OTA, not the bias current). Open: 30 samples may miss
  100 mV; see `signoff/pending`.
- **The edge probe missed the edge at ss_cold.** With the bias cell's real current (6.5 uA at
  ss_cold) the OTA's 50 dB edge moves out to about +-1.0 V, and the probe's sweep (+-1.15 V at
  tt, +-0.98 V at the high-capacitance corners) ended at 54 dB: the post script refused to give
  a figure, so that run gave no dc_error either. Fix: a sweep 1.4 times wider (+-1.6 V at tt,
  +-1.4 V at ss), checked against the probe bench at tt, ss_hot and ss_cold (edges unchanged
  within 1 mV).
- **Modulator runs at ff_cold took over 20 minutes.** At ff, -40 C the transient needed about 20
  Newton iterations a time point (tt 5.5) and twice the points. Cause, found by removing blocks
  from an 11 us run (rst held) one at a time: the kit's nfet_01v8 at L = 0.15 um in the ff
  corner at -40 C; the phases cell alone reproduced it, and neither its poly resistor, its MIM
  capacitor, its cross-coupling, rshunt, gmin, itl4, vntol, gear nor Sparse changed it. Fix:
  every standard nfet at L = 0.15 um in the logic (phases, comparator, gainctl, inv, the OTA's
  CMFB switches and clock inverters) at L = 0.18 um: the 11 us run went from 99,833 to 43,907
  iterations and from 4,947 to 3,248 accepted points. Still open: about 14 iterations a point
  remain at ff_cold (pfets at 0.15 um got worse, lvt nfets changed little; the kit flip-flops
  of the bench load cost 13 %); a whole run there takes about 9 minutes, against the 3-minute
  budget.

## Second integrator layout (layout/int2.py)

- **met3 below its minimum area** at the via stacks on the OTA's MIM top plates (0.13 um^2
  against 0.24; both KLayout and Magic). Cause: only the two via pads made the met3 there. Fix:
  a 0.5 x 0.5 um met3 landing pad.
- **Gate-contact rules on small transistors**: gate met1 pads under their minimum area (0.067
  against 0.083 um^2), npc shapes of per-finger pads 0.09 um apart, the poly bar not enclosing
  the outer gate contact. Fix: pads at least 0.4 um wide, one npc box a device, the bar 0.165 um
  past the outer contacts.
- **176 fF of wiring on the summing node sp** in the first extraction. Cause: the summing-side
  tracks spanned the whole half-array in every channel. Fix: each track stops at its farthest
  plate: 124 fF.
- **Sink fingers of the wrong width**, found by reading before the first LVS run: the
  interdigitated sinks split each device's whole W rather than W/2 over its two fingers. Fix:
  fingers of W/2.

- **Off-grid contacts** after the OTA resize: widths of 11.29 and 5.645 um put contact centres
  off the 5 nm grid, and snapping each edge alone made 0.175 um cuts (ct.1_b, ct.2, mcon.2,
  via2.1a_b) and 0.075 um li enclosure (li.5). Fix: a cut's centre is snapped and its size kept.
- **Latch-up spacing (LU.3)**: the widened bias pfets put p-diffusion over 15 um from an n-tap.
  Fix: an n-tap strip between xmb2d and xmb9.

## OTA output swing (cells/ota.spice)

- **The sources' output resistance collapsed.** Lowering vbpc to give the PMOS cascode room left
  the sources at Vsd 0.24 V against a Vdsat of 0.21 V (gm/gds 75 -> 17): the 50 dB edge fell from
  0.61 to 0.44 V. Fix: sources widened to 100 um (Vdsat 0.17 V) first, then Vsd set to 0.28 V.
- **One wide mirror device ran 12 % high.** A single 16 um device in place of four 4 um units put
  88 uA into each source instead of 79 uA (the kit's width-dependent threshold); edge 0.55 V.
  Fix: four separate instances equal to the diode's.
- **A long PMOS cascode cost phase margin.** L = 1 um (W = 40) gave 65 dB and a 0.73 V edge at
  ss_hot but 53 deg at tt (hold phase, Cx in) from the folding-node pole. Fix: L = 0.65 um,
  W = 26, two fingers with the source inside: 64 deg.
- **Longer sinks lowered the edge** (L = 2 um: 0.73 -> 0.66 V), since the L = 1 um cascode-bias
  replica no longer tracked them. The sinks stay at L = 1 um.
- **A larger vbnc stack put the sinks near triode** (Vds 0.20 V, gm/gds 15). Fix: the replica at
  1.5/2 um: 0.29 V.
- **The edge spread came from the cascode current, not the detector.** Edge sigma 26-31 mV
  against VH sigma 4-5 mV: the cascode current is the difference of 158 uA of sources and a
  100 uA tail, so a few per cent in the 4 um^2 vbp path became about 7 % of it. Fix: a four-unit
  vbp path and larger bias diodes: edge sigma 26 -> 12 mV (10 samples, ss_hot).

- **The extracted integrator missed 25 MHz at lowgain 2** (24.80 MHz at ss_hot, 24.97 at tt;
  `signoff sim signoff/int2.toml int2_ac --at lowgain=2`): the resize for swing added folding-node
  capacitance. More current through the whole OTA (ib2 mirror 18/16) gave 27.8 MHz but cost
  45 mV of 50 dB edge at ss_hot (693 -> 648 mV, det_mc nominal), since every vdsat grew. Fix: the
  tail alone to 110 uA (w 44) and the sources to 106 um, so that the cascodes keep their 29 uA:
  27.1 MHz at ss_hot, 26.8 at tt, pm 71 deg, edge 695 mV.

## Stability bench of the drawn integrator (estam/int2_ac.py, benches/int2_ac.sp)

- **The loop had no port to break**: the old deck broke it at the OTA's outputs, which the flat
  extraction of int2 does not have. Fix: the gates of the devices on sp, sn and the CMFB control
  net move onto break nodes in a copy of the netlist (Tian, differential and common mode); the
  bench stops with an error when a net is missing or drives no gate (R19).
- **A template comment tripped its own check**: the comment spelled out the placeholder form, so
  the unfilled-field check stopped every run. The comment was reworded; the check stays.

- **The common-mode loop had no gain at 1 kHz at ss -40 C with nominal R and C** (`make
  crossings`: "loop gain -0.5 dB at 1 kHz"). The 100 Mohm hold on the CMFB control and that
  net's capacitance make a high-pass corner of a few kHz, and the smaller nominal capacitors
  raised it past 1 kHz. Fix: a 1 Gohm hold in the AC runs of int1_ac and int2_ac (the bisection
  still trims it to the settled output CM): 94 deg there; ss_hot figures unchanged to 0.001 MHz.

- **The extracted integrator's bandwidth at the crossings with R and C high** (`make crossings`,
  doc/crossings.md): 21.3 MHz at ff and 21.9 MHz at tt, lowgain 2, against 25; 26.1-63.9 MHz at
  the other four crossings. The lock's ss_hot, also with R and C high, gives 27.1 MHz; why tt
  and ff at 27 C fall lower (the beta multiplier's current goes as 1/R^2, the load capacitors
  grow) is not analysed. Mended with the second OTA's pair (next section).

## Modulator bench (benches/mod_dc.sp)

- **The comparator "misdecided" in the running modulator (R11), in the simulator only.** With
  trap, trtol 20 and the default chgtol, a step of about 300 ps spans the latch's regeneration
  (time constant about 15 ps): a trapezoidal step longer than twice a growing mode's time
  constant flips its sign, so the decision followed integration error (tt, v2 = -35.7 mV, q = 1,
  op's pull-down at Vgs 1.7 V with op rising). The comparator alone under the deck's options
  made 16 wrong decisions of 40 at 5-35 mV; with chgtol 1e-15 and the default trtol, 0 of 40,
  and 0 in modulator runs at tt, ss_hot, ss_cold and ff_cold (before: 35 of 780 cycles at tt).
  Kickback (13 mV, always against the decision under way), supply and clock coupling were ruled
  out on the resolved waveforms. Slowing the latch (tail 0.42/2 um) cut the errors but not to 0:
  the step grows with the circuit's time scale. Those options cost 2.7 times the run time at tt
  (a whole run 495 s on one core, 57,800 points), too long for CI.
- **Cheaper time-step control for the decisions (R11), three tries** (`signoff sim
  signoff/estam.toml mod_dc --at vdd=1.62 --at fsr=0 --at vin_fs=0.5`, counts from `rusage all`):

  | deck options | corner | accepted / rejected points | Newton iterations | decision errors |
  |---|---|---|---|---|
  | trtol 20 (before) | tt | 24,382 / 1,391 | 128,517 | 15 (and 1 engage at half scale) |
  | trtol 20, chgtol 1e-15 | tt | 35,735 / 5,700 | 183,050 | 0 |
  | trtol 20, chgtol 1e-15 | ff_cold | 32,926 / 4,815 | 201,368 | 1 (6.7 mV) |
  | breakpoints every 60 ps from 0.95 to 2.15 ns after each phi1 edge | tt | 48,891 / 1,005 | 197,870 | 4 |
  | the same from 0 to 2.22 ns, tmax 100 ns | tt | 64,609 / 1,003 | 248,689 | 0 |
  | the same | ss_cold | 68,033 / 2,974 | 280,955 | 2 (9.2, 8.8 mV) |

  A breakpoint window must start at the phi1 edge itself: under trtol 20 the phase generator is
  stepped coarsely and p1 rises in one 445 ps step, before a window placed where p1 rises at
  fine steps (1.02 ns); and each breakpoint costs about four points, since ngspice restarts at a
  tenth of the gap. trtol 20 with chgtol 1e-15 is the cheapest of these, 1.4 times the iterations
  of trtol 20 alone, and still leaves one cycle at 6.7 mV at ff_cold. In a whole CI run it took
  about 19 minutes a modulator run, eight side by side (8 of about 44 runs done after 30
  minutes), on course for two hours against CI's 120-minute limit, so that run was stopped and
  the decks went back to trtol 20 alone; `decision_errors` stays printed, not gated.

- **A latch flipped with no input at ss_hot, +0.9 FS, +-0.5 V (R12)** (`signoff sim
  signoff/estam.toml mod_dc --corner ss_hot --at fsr=0 --at vin_fs=0.9`, trtol 20 and chgtol
  1e-15, a trial deck): v2 peaked at 1.448 V against a 696 mV edge. A rerun to 14.2 us with the latch nodes
  saved: in cycle 6, 60 ns after near rose in the hold phase, the gain control's slave node fes
  fell to 0 V with its transmission gate off and its feedback gate on, so lg engaged 200 ns
  early; 15 ns later the comparator's SR output q flipped with no clock edge, the DAC took the
  wrong bit and x1 reached 2.7, after which the loop ran 50 cycles of ones. The same 14.2 us
  with gear integration: lg rises at p1's fall, as designed, and q changes only at decisions.
  So the flips point to trapezoidal ringing on stiff latch nodes, not to the circuit. Open: gear
  costs 1.5 times the iterations of that deck and is not in CI. CI's decks (trtol 20 alone) give
  this input 475.5 mV of v2 at ss_hot, a 220 mV margin, in the stopped whole run of 5a5c13f.

- **The edge probe's transient cost time points in every run (R15).** Fix: two circuits in one
  deck: the modulator's feeds are `dc 0` (dead in the op and dc runs), the probe's have a
  transient value of 0 (dead in the transient); after the transient the probe's CMFB hold is
  bisected to an output common mode of VCM and the probe is swept in DC (edges within 2 mV of a
  10 mV-step sweep, and of det_mc's).
- **The DC sweep took 80 s.** The unpowered modulator is still evaluated at every sweep point
  (170 Newton iterations a point; rshunt and Sparse did not help). Fix: 20 mV steps to +-1.5 V,
  151 points.
- **One engage at half scale at ff_cold (half_scale_quiet)**, in the CI of 5d51483 (`mod_dc`,
  ff_cold, 1.62 V, -0.5 FS, +-0.5 V): in cycle 54 the bit came out +1 with v2 held at -94 mV, x1
  stepped the wrong way (v1 -0.43 V), v2 reached -495 mV and Cx engaged in cycle 57 for two
  cycles. A decision against 94 mV is far outside the comparator's offset and kickback (R11), so
  it is most likely trtol 20 stepping over the latch, as in the cases resolved before; that run
  was not repeated with the accurate options, so the row went on the pending list with this
  figure. After the phase generator's fix below, the row's 16 runs (`signoff sim
  signoff/estam.toml mod_dc --corner tt,ss_hot,ss_cold,ff_cold --at vdd=1.62 --at fsr=0,1 --at
  vin_fs=0.5,-0.5 -j 8`, 2026-12-24) gave 0 engages and 0 cycles with Cx in each, and the
  decoded value within 0.1 % FS; wrong decisions remain, 0-10 a run (10 at ss_hot, 1.62 V,
  +0.5 FS, +-0.5 V), none of them leading to an engage; the row left the pending list.
- **The edge probe's DC runs still cost a sixth of a modulator run** (134 s of 827 at tt, eight
  side by side). Two causes, found on the probe's deck with the transient taken out: the CMFB
  hold through 10 Mohm made Newton take about 64 iterations at every DC point, even from the
  last point's solution (the off CMFB switches' leakage through it; 1 ohm or 1 kohm: 17), and
  the unpowered modulator failed plain Newton at every point and fell back to gmin stepping
  (175 times a run). Fix: the hold through 1 kohm (the trim puts the output common mode at VCM
  whatever the resistance), and `option noopiter` before the probe's runs, straight to gmin
  stepping: 28,198 -> 8,367 iterations, 138 -> 37 s, edges equal within 0.001 mV. Tried and not
  used: rshunt removed the gmin stepping only at exactly 1e12 (not 1e11, 1e13 or 2e12), which is
  not understood; gmin 1e-10 did nothing.
- **Modulator runs at ff_cold, 1.98 V, took over 30 minutes eight side by side** (the dc_error
  runs there; at 1.62 V about 14). 11 us runs (ramp and rst) at ff_cold, 1.98 V, with xmu 0.4:
  43,607 Newton iterations and 3,234 points; without the bench's two kit flip-flops 31,043; with
  their clocks held low 31,879; without the edge probe 43,607 (its dead transistors cost load
  time, no iterations); with the logic's pfets at L = 0.18 um 45,832; gear (40 us) 1.3 times
  the iterations. At tt the held clocks save 1.5 % (12,210 -> 12,029). Fix: the flip-flops, the
  decimator's first register standing in as the load of bs and gs, keep their D inputs and have
  their clocks held low, so the master latch is transparent (the heavier of its two input
  loads). Still open: about 10 iterations a point at ff_cold, 1.98 V.
- **The phase generator's output nfets doubled the iterations at ff_cold, 1.98 V.** 6 us runs
  (ramp and rst) of the mod_dc deck at ff_cold, 1.98 V: 17,125 Newton iterations and 1,427
  points, against 6,606 at tt, 6,891 at ff 27 C and 7,394 at ff -40 C, 1.62 V. Found by feeding
  one block at a time from a second 1.62 V supply (phases: 7,839; int1, int2, the comparator with
  the detector, gain control and bias: no change), then groups of the phase generator's devices
  (its third taper stage: 7,869), then by changing devices one group at a time: the four output
  nfets, W = 8 um, L = 0.18 um in one finger, in two 4 um fingers 8,216, at L = 0.25 um 8,098;
  their pfets in four fingers, the third stage's pfets at 4.5 or 7 um, its poly resistor and
  MIM capacitor, itl4 30 and the switches at L = 0.18 um changed nothing (that pfet in two
  fingers: 13,857). So the kit's nfet in that one
  geometry at ff, -40 C and a 1.98 V gate converges badly. Fix: the output nfets in two 4 um
  fingers (phases edges within 0.1 ns at tt; late fall 2.46 -> 2.55 ns after p1). A whole run
  at ff_cold, 1.98 V, +0.9 FS: 299,571 -> 176,322 iterations (25,405 points, 6.9 a point);
  tt and ss_cold about unchanged (116,390 and 149,505); at tt the decoded value moved by
  0.19 % FS (0.89711 -> 0.89904); the error against 0.9 FS went from 0.29 to 0.10 %.
- **swing_low_supply missed at ff_cold, 1.62 V, -0.9 FS, +-0.5 V** in the CI of 40fe834
  (-451.2 mV against at least 0; the row's other 15 runs met), the first CI after the phase
  generator's fix. Cause: not found; the run was not read. Open, on the pending list.
- **The whole CI ran past CI's 120-minute limit** (the submission of 687f310). CI holds 56
  modulator runs: dc_error, swing_low_supply and half_scale_quiet at four corners each and
  half_scale_offset at two, four inputs each; at ss_hot and ss_cold signoff runs dc_error's and
  swing_low_supply's inputs twice, since one row names vdd = 1.62 and the other takes the
  corner's, though the circuits are the same. Each run took 11-14 minutes eight side by side.
  Fixes: the probe's DC runs above and the time-step options below. This session's whole CI
  (fresh clone of 5d51483, started 05:21) had not ended 116 minutes later (the stretch row's
  runs and half_scale_offset's still running): a modulator run took 14.5-15 minutes eight side by side at tt (117,842 iterations),
  15-16 at ss_hot (125,420), 19-20 at ss_cold (149,624) and 31 at ff_cold, 1.98 V (about 300,000,
  11 a point), about 1,000 core-minutes for the 56 runs, against the 120-minute limit on 8
  cores. Open: the modulator runs need to be about three times faster (the 2-minute budget).
- **The stability benches' CMFB transient ran at 0.5 ns steps.** int1_ac and int2_ac settle the
  SC CMFB with `tran 0.5n 15.625u`, and with no fourth argument the print step is the largest
  step: over 31,000 points of the extracted integrator a run, about 6.5 minutes eight side by
  side, 24 runs a CI (both configurations), all before the first modulator run could start.
  Fix: a 20 ns largest step; at tt the figures moved by at most 0.003 MHz and 0.06 deg (int2_ac,
  lowgain 0 and 2) and 0.003 MHz (int1_ac), and two int2_ac runs took 2.2 minutes with a CI on
  the machine.
- **Time-step options, compared by the first integrator's steps.** A faster option must keep
  the charge that each step moves: `python3 -m estam.steps` fits v1[n+1] - v1[n] to the bit, the
  input and v1 and prints the fit's rms residual and the input that the steps show. 40 us runs
  (rst held for 10 us, then 74 cycles) of the mod_dc deck as `signoff sim` writes it, at tt,
  1.62 V, +0.5 FS, +-0.5 V, and at ff_cold, 1.62 V, +0.9 FS; counts from `rusage all`:

  | options | accepted / rejected points | Newton iterations | v1 step residual | input seen (FS) |
  |---|---|---|---|---|
  | trtol 20 (before) | 9,220 / 556 | 48,838 | 5.7 uV | 0.50037 |
  | xmu 0.4 (now) | 8,761 / 364 | 42,927 | 1.1 uV | 0.50037 |
  | xmu 0.4, largest step 100 ns | 7,903 / 367 | 41,441 | 1.1 uV | 0.50037 |
  | xmu 0.4, 100 ns, reltol 2e-3 (tried; see below) | 6,726 / 87 | 35,818 | 1.5 uV | 0.50037 |
  | xmu 0.4, 100 ns, trtol 50 | 6,596 / 52 | 36,766 | 1.8 uV | 0.50037 |
  | xmu 0.4, 100 ns, reltol 2e-3, trtol 50 | 6,039 / 82 | 34,273 | 3.2 uV | 0.50043 |
  | device bypass | 9,212 / 544 | 48,747 | 145 uV | 0.49846 |
  | clocks as functions of time (no breakpoints), trtol 20 | 3,078 / 737 | 29,763 | 14.3 mV | 0.49724 |
  | the same with xmu 0.4, trtol 7 | 3,582 / 1,115 | 28,265 | 35.8 mV | 0.48372 |
  | ff_cold: trtol 20 (before) | 9,478 / 619 | 58,149 | 26.2 uV | 0.90078 |
  | ff_cold: xmu 0.4, 100 ns, reltol 2e-3 | 6,966 / 102 | 47,819 | 2.7 uV | 0.90082 |

  A whole CI run with reltol 2e-3 and the 100 ns step (fresh clone of 8cf26df's deck options,
  stopped after 16 of its 56 modulator runs) showed what the step fit does not: at tt, 1.62 V,
  -0.9 FS, +-0.5 V the bit came out +1 with v2 held at -456 mV (cycle 23), and the loop then ran
  40 cycles of -1, v2 reaching 988 mV against an 818 mV edge. Saved at the comparator, the SR
  latch's q and qb swapped in one 0.8 ns step as p1 fell, while both of its inputs were
  inactive (1.62 V): the NAND pair cannot do that, so Newton took the other state of the
  bistable pair under the looser reltol. The same 20.5 us with xmu 0.4 alone, and with the old
  options, keeps the bit at -1 there. So the decks keep the default reltol and the print step
  as the largest step; xmu 0.4 stays (iterations 128,548 -> 112,048 on a whole tt run).
  The pulse sources' eight corners a cycle restart the step at a tenth of the gap (about 70 % of
  the points sit in those clusters), so written as functions of time the clocks cost a third of
  the points; but with nothing to place steps at the edges, a step spans a whole edge and the
  run is wrong (a whole run at tt, +0.5 FS: decoded 0.549, 32 wrong decisions, 10 engages at
  half scale). xmu 0.4 (trapezoidal integration blended a fifth towards backward Euler) damps the
  ringing after each edge and cuts the rejected points; reltol 2e-3 and the 100 ns step cut the
  points between edges. Bypass skips devices whose voltages moved less than the tolerances and
  shifts the input seen by 0.2 % FS: not used.
- **Excursions beyond the ideal loop's remain with clean decisions (R12).** Scratch runs at
  ss_hot, 1.62 V, with the accurate time-step options (0 wrong decisions in each), 240 cycles,
  peaks over every cycle after rst falls, on the OTA before its resize (edge about 0.6 V):

  | fsr | input (FS) | max v1 (V) | max v2 (V) | cycles with Cx in |
  |---|---|---|---|---|
  | 0 | 0.85 | 0.512 | 0.542 | 52 of 241 |
  | 1 | 0.85 | 0.512 | 0.543 | 70 of 241 |
  | 0 | 0.88 | 0.525 | 0.567 | 130 of 241 |
  | 1 | 0.88 | 0.439 | 0.466 | 56 of 241 |
  | 0 | 0.92 | 0.542 | 0.655 | 154 of 241 |
  | 1 | 0.92 | 0.543 | 0.659 | 149 of 241 |

  At 0.92 FS v2 climbs about 20 mV a cycle with Cx engaged while the bit stays 1 from cycle 15
  past 34 (x2 about 5.9 against about 3.5 in the ideal loop from the reset state). Open: the cause
  (start-up from rst, loop gain or leak) is not found; 0.92 FS is beyond the rows' 0.9 FS, and
  the resized OTA's edge at ss_hot is +-693 mV.

## Modulator runs at two-thirds of their cost (benches/mod_dc.sp, benches/mod_swing.sp)

- **A false swing miss at ff_cold, 1.62 V, -0.9 FS, +-0.5 V (R22).** Cause: the decks' trtol 20
  stepped over the comparator's regeneration; the bit came out +1 with v2 held at -405 mV, x1
  took a full wrong step and v2 ran to -1.373 V. Fix: chgtol in every modulator deck (1e-15,
  then 1e-16), then phi1's corners with looser tolerances (below). The same case with 1e-15: v2 peak 584.6 mV, swing margin +337.5 mV, no
  decision against 50 mV or more
  (`signoff sim signoff/estam.toml mod_dc --corner ff_cold --at vdd=1.62 --at fsr=0 --at
  vin_fs=-0.9`, 2026-12-24). mod_dc prints `gross_errors`, the decisions against a held v2 of
  50 mV or more, and four project rows hold it at 0 on every run the locked rows make.
- **A run cost 116,000 Newton iterations at tt and 176,000 at ff_cold, 1.98 V (R21, R25, R26).**
  Causes: 10 us of rst and 240 cycles, of which the settled window used 128; two transistor
  flip-flops as the load of bs and gs. Fixes: rst 3 us after the supply ramp; 150 cycles with
  the settled window from cycle 15; bs and gs loaded by the flip-flop's D-pin capacitance from
  its Liberty (1.68 fF) and 10 fF of wire; abstol 1 nA and a 40 ns largest step, which keep
  every decision of 0.1 nA and 20 ns (same bits, decoded value, engages and cycles with Cx at
  tt; v2's peak within 1 mV). Counts from `rusage all`, one run alone or with up to three others
  on the machine, `signoff sim signoff/estam.toml mod_dc --corner C --at ...`:

  | deck | case | accepted / rejected points | Newton iterations | decoded (FS) | decision errors |
  |---|---|---|---|---|---|
  | chgtol 1e-15, abstol 0.1 nA, 20 ns | tt, 1.8 V, +0.9 FS, +-0.5 V | 17,649 / 2,015 | 83,782 | 0.89567 | 3 |
  | the same, 40 ns largest step | the same | 16,698 / 2,028 | 82,867 | 0.89567 | 3 |
  | the same, abstol 1 nA, 20 ns | the same | 16,452 / not kept | 79,745 | 0.89567 | 3 |
  | abstol 1 nA, 40 ns | the same | 15,487 / 1,435 | 78,649 | 0.89567 | 3 |
  | the same | ff_cold, 1.98 V, +0.9 FS, +-0.5 V | 16,211 / 1,902 | 92,554 | 0.89519 | 1 |
  | the same | ff_cold, 1.62 V, +0.9 FS, +-0.5 V | 15,588 / 1,670 | 83,085 | 0.89711 | 0 |
  | the same | ss_cold, 1.62 V, -0.9 FS, +-1.0 V | 18,172 / 2,161 | 97,131 | -0.89711 | 0 |
  | the same | ss_cold, 1.62 V, +0.5 FS, +-0.5 V | 17,825 / 2,140 | 96,709 | 0.49952 | 1 |

  Tried and dropped: chgtol 3e-15 (77,441 iterations, but a decision against 50 mV or more at
  tt); trtol 40 (74,342, but another bitstream: decoded 0.89519, v2 peak 491 mV against 457).
- **chgtol 1e-15 still let a decision go against 58 mV at tt** in the CI of 5001370
  (`mod_dc`, tt, 1.8 V, -0.9 FS, +-0.5 V, cycle 117): p1 rose in one 0.4 ns step, the p1 edge's
  glitch moved v2 from -61.7 to -48.2 mV within it, and the bit came out +1 at -44 mV. Under
  trap the charge tolerance of a step is trtol times chgtol (2 fC with 1e-15 and trtol 20), 0.1 V
  or more on the latch's 10-20 fF nodes, so the regeneration can still be stepped over. Tries on
  that case (`signoff sim` of copies of the deck at tt, 1.8 V, -0.9 FS, fsr 0, 2026-12-24):

  | options | Newton iterations | decision errors | gross errors |
  |---|---|---|---|
  | trtol 20, chgtol 1e-15 (the CI's) | 78,201 | 4 | 1 |
  | trtol 40, chgtol 5e-17 | 80,387 | 3 | 1 |
  | trtol 10, chgtol 1e-15 | 117,762 | 0 | 0 |
  | trtol 20, chgtol 1e-16 (now) | 92,370 | 0 | 0 |

  chgtol 1e-16 is in both modulator decks: at tt, 1.8 V, +0.9 FS it gave 0 decision errors
  (3 before) at 92,282 iterations, and 116,478 at ss_cold, 1.62 V, -0.9 FS, +-1.0 V: the
  iteration budgets (80,000 at tt, 100,000 at every corner) were missed by 15-17 % (met since,
  below).
- **The chgtol 1e-16 decks did not resolve p1's edge either (R11, R23).** Saved at p1: under the
  pulse clocks the steps double from phi1's breakpoint at the start of its rise (0.1, 0.2,
  0.4 ns), so p1's rise through half supply and the latch's decision fall inside one accepted
  step of 0.42-0.48 ns. p1's crossing was computed at 0.70 ns after phi1 starts to rise with
  chgtol 1e-16 (0.52 ns with 1e-15), against 0.93 ns in a reference with corners every 0.25 ns
  on phi1's rise; the charge that the integrators move was the same in every try (`estam.steps`:
  input seen -0.90067 to -0.90069 FS). So chgtol moved the count of wrong decisions without
  resolving the edge. Fix: phi1's rise written with corners at 0.5 and 0.75 ns (the same ramp, so
  the same circuit); each corner is a breakpoint and restarts fine steps, so p1 crosses half
  supply at 0.925-0.936 ns at tt (1.15-1.17 ns at ss_hot and ss_cold, 0.75-0.95 ns at ff_cold)
  inside steps of at most 92 ps. The latch still regenerates over steps of 33-90 ps, longer than
  its time constant, so the decks are judged by their decisions: the count against the held v2,
  the gross count and the decoded value. With the edge placed by the corners, the tolerances can
  be loose. Tries at tt, 1.8 V, -0.9 FS, +-0.5 V (`signoff sim signoff/estam.toml mod_dc --corner
  tt --at vdd=1.8 --at fsr=0 --at vin_fs=-0.9 -j 1` on copies, 2026-12-24, up to four at a
  time; counts from `rusage all`; "step" is the largest accepted step over p1's crossing):

  | phi1 | options | Newton iterations | p1 crossing, step | decision / gross errors |
  |---|---|---|---|---|
  | pulse | trtol 20, chgtol 1e-16, abstol 1 nA (landed) | 92,370 | 0.70 ns, 484 ps | 0 / 0 |
  | pulse | trtol 20, chgtol 1e-15, abstol 1 nA | 78,201 | 0.52 ns, 423 ps | 4 / 1 |
  | corners every 0.25 ns (reference) | trtol 20, chgtol 1e-16, abstol 1 nA | 117,755 | 0.931 ns, 34 ps | 1 / 0 |
  | the same | chgtol 1e-15 | 100,241 | 0.939 ns, 44 ps | 1 / 0 |
  | the same | chgtol 1e-14 | 85,201 | 0.955 ns, 69 ps | 0 / 0 |
  | corner at 0.75 ns | trtol 20, chgtol 1e-15, abstol 1 nA | 87,959 | 0.71 ns, 424 ps | 0 / 0 |
  | the same | trtol 40 | 78,259 | 0.74 ns, 313 ps | 0 / 0 |
  | the same | xmu 0.5 | 98,598 | 0.83 ns, 294 ps | 0 / 0 |
  | the same | abstol 10 nA | 80,820 | 0.73 ns, 393 ps | 0 / 0 |
  | corners at 0.5 and 0.75 ns | trtol 20, chgtol 1e-15, abstol 1 nA | 92,423 | 0.925 ns, 47 ps | 1 / 0 |
  | the same | trtol 40 | 80,227 | 0.935 ns, 75 ps | 0 / 0 |
  | the same | trtol 40, abstol 10 nA | 71,661 | 0.931 ns, 71 ps | 0 / 0 |
  | the same | trtol 40, abstol 10 nA, chgtol 1e-14 | 67,197 | 0.936 ns, 87 ps | 0 / 0 |

  One corner at 0.75 ns is not enough: the steps grow again before p1 crosses. trtol 40 with
  abstol 10 nA and chgtol 1e-15 was the cheapest at tt but cost 127,335 iterations at ff_cold,
  1.98 V, +0.9 FS (7.6 a point); that case decided the options:

  | options, corners at 0.5 and 0.75 ns | ff_cold, 1.98 V, +0.9 FS, +-0.5 V: iterations | points | decision / gross errors |
  |---|---|---|---|
  | trtol 20, chgtol 1e-15, abstol 1 nA | 106,737 | 22,105 | 0 / 0 |
  | trtol 40, chgtol 1e-15, abstol 1 nA | 146,258 | 19,647 | 0 / 0 |
  | trtol 20, chgtol 1e-15, abstol 10 nA | 98,631 | 18,583 | 1 / 0 |
  | trtol 40, chgtol 1e-15, abstol 10 nA | 127,335 | 16,816 | 0 / 0 |
  | trtol 40, chgtol 1e-14, abstol 10 nA | 83,819 | 12,912 | 0 / 0 |

  Those options at the other cases tried: ff_cold, 1.62 V, -0.9 FS,
  +-1.0 V: 71,327 iterations, 0 / 0; ss_cold, 1.62 V, -0.9 FS, +-1.0 V: 79,973, 1 / 0 (cycle 3,
  6.8 mV, within the comparator's dynamic offset); ss_hot, 1.62 V, +0.9 FS, +-0.5 V: 70,561,
  0 / 0. At tt: decoded -0.896154 FS, v2's peak 458.5 mV, swing margin 488.9 mV, power
  0.987 mW (the try with chgtol 1e-15: -0.896154 FS, 458 mV, 488.7 mV, 0.987 mW). The
  bitstreams themselves differ between options from the first cycles after rst, where v2 is near
  0 and a decision is a tie; so the decks are compared by these counts, not bit by bit.
- **Corners on the rise alone let the latch stall (R23).** `benches/comp_kick.sp` with those
  options (trap pass) at tt: at 42.0165 us the latch, given 7.3 mV, did not regenerate; om - op
  alternated in sign from step to step (+-0.07 V, steps of 0.1-0.7 ns) and decayed, the split
  never came, and in the next cycle the bit of a correct decision on +398.6 mV was lost when p1
  fell (read as -1: a gross error), with one more undecided cycle after it. Other decisions took
  5 ns where gear takes 0.5 (ss_hot, ff_cold). Cause: after phi1's last corner at 1 ns the
  steps grow under the loose tolerances while the latch is still regenerating (decisions end
  0.3-1.2 ns after p1's crossing). Fix: three more corners on phi1's top, at 1.25, 1.5 and
  2 ns, each restarting fine steps. comp_kick's trap pass then: tt 0 undecided, 5 decisions
  against 5.6-7.9 mV, none against more, longest decision 0.50 ns (76,200 iterations); ss_hot
  0 undecided, 2 against 6.3-7.0 mV, longest 0.88 ns (gear: 0.63). Those decisions are within
  the comparator's dynamic offset, which the gear runs give as 7-14 mV (below). mod_dc with
  the corners (now in both decks; runs as above): tt, 1.8 V, -0.9 FS: 72,685 iterations, 0 / 0;
  ff_cold, 1.98 V, +0.9 FS: 85,997, 0 / 0; ss_cold, 1.62 V, -0.9 FS, +-1.0 V: 85,281, 0 / 0.
  In the CI of 3b1d3cf (48 mod_dc runs, eight side by side): 69,017-73,304 iterations a run at
  tt, 75,330-76,741 at ss_hot, 85,009-86,638 at ss_cold, 76,031-87,953 at ff_cold; no decision
  against 50 mV or more; 0-5 a run against 5.6-11.7 mV; the whole CI 1,933 s.
- **How long rst must be.** The supply ramp with rst held for 8 us after it, at ss_cold and
  ff_cold: the bias lines settle within 2 mV of their final level 0.5-2.5 us after the ramp (apart
  from spikes at the clock edges); the integrators' output
  common mode, which starts near 1.37 V, is 80-115 mV above its final level 2 us after the ramp
  and 18-37 mV 3 us after it, and settles fully by about 5 us (a time constant of about 1.3 us
  in the SC CMFB). rst falls 3 us after the ramp, the architecture's limit; mod_dc prints
  `cm_step_mv`, the change of each integrator's output common mode from rst's fall to its mean
  over the settled window: 26-37 mV in the runs above, against output swings of +-0.5 V, and
  settled before the window opens at cycle 15.
- **The edge probe's DC part cost 11-29 s of every modulator run.** Cause: under `noopiter`
  every `op` and every DC point runs a full gmin stepping (40-105 Newton iterations each), and
  the probe made 24 ops of bisection and 151 sweep points. Fix: the CMFB hold trimmed by four
  halvings and then regula falsi (Illinois) to 50 uV of VCM (7-12 ops); a coarse sweep of 11
  points locates each 50 dB edge by its secant gain, and a window of 17 points on the landed
  200 uV grid about each edge gives the edge by the same fit as before
  (`estam.measure.window_edges`). Edges within 0.06 mV of the landed method at tt 1.8 and 1.62 V,
  ss_hot, ss_cold, ff_cold 1.98 and 1.62 V; 2.7-3.3 times fewer iterations (tt: 9,708 -> 2,950);
  about 5 s in place of 21 s at tt, the transient unchanged (78,649 iterations). Tried and
  dropped: plain Newton for the sweep (the unpowered modulator fails it at every point: 23,828
  iterations against 8,577), rshunt, gminfactor, a servo source for the trim (a false solution
  with the hold at 1,315 V).

## Comparator in the running loop (benches/comp_kick.sp)

- **Small decisions against the held v2 remain with chgtol 1e-15 (R23).** A bench with two
  slices of the v2 node (the extracted int2, the window detector and wiring, each with its own
  feeds; the comparator clocked in one and held in the other; v1 and the bit from the bench)
  at tt and tt 1.62 V, once with the decks' options and once with gear at reltol 1e-5
  (`signoff sim signoff/estam.toml comp_kick --corner tt`, 2026-12-24). Two causes. The
  simulator: under trap with trtol 20 and chgtol 1e-15, 22 of 105 decisions at tt went against
  v2 (up to 24.7 mV; under gear 10, up to 11.4 mV), and a descending staircase came out
  inverted. The circuit: the second integrator's own p1 edge puts a glitch of +-17-18 mV on v2,
  0.2-0.4 ns after p1 crosses half supply, which is when the comparator decides; it settles to
  +-2 mV within 3 ns, and its sign follows the previous bit, so the threshold moves by about
  +-10.5 mV against the previous decision (gear: -10.7 mV after -400 mV, +10.4 mV after
  +400 mV; static offset -5.7 mV). The comparator itself has no memory (0 of 6 memory tests
  wrong under gear) and its kickback acts after its decision (7.6 mV at the decision instant,
  0.09 mV carried to the next held v2).
- **The comparator's offsets at every corner, before the mend (R23).** `signoff sim signoff/estam.toml comp_kick
  --corner C` (2026-12-24; gear with reltol 1e-5, the reference; 2,059-2,379 s and 1.0-1.1
  million iterations a corner; tt from the run above):

  | corner | dynamic offset after -400 mV / after +400 mV | static offset | memory errors | kick at the decision | kick carried | longest decision |
  |---|---|---|---|---|---|---|
  | tt, 1.8 V | -10.7 / +10.4 mV | -5.7 mV | 0 of 6 | 7.6 mV | 0.09 mV | not kept |
  | ss_hot, 1.62 V | -7.5 / +7.0 mV | -5.2 mV | 0 of 6 | 7.1 mV | 0.08 mV | 0.63 ns |
  | ss_cold, 1.62 V | -10.8 / +10.0 mV | -2.6 mV | 0 of 6 | 6.8 mV | 0.08 mV | 1.23 ns |
  | ff_cold, 1.98 V | -14.3 / +14.0 mV | -7.3 mV | 0 of 6 | 8.3 mV | 0.11 mV | 0.54 ns |

  So the decisions against 5-11 mV that the decks still give are the circuit: the threshold
  moves by 7-14 mV towards the previous decision (the second integrator's p1 edge, above), and
  the comparator has no memory of its own. Mended (next note).
- **The dynamic offset came from Cd2's bottom plates switching at the decision (R23).** Saved
  inside the second integrator (`comp_kick`, trap pass, tt): p1d rose with p1 (the NOR of a1
  and its delayed copy was meant to match the rising edges), so at the comparator's decision
  the bottom plates of Cd2 left the reference of the previous bit (dp - dn = +-1.085 V) for
  VCM; through Cd2 the top plates, which xs7 was pulling to VCM, swung by -+138 mV, and through
  the off switch xs8 the summing node by -+8.8 mV, so v2 moved by about 15 mV 0.3 ns after p1's
  crossing, its sign set by the previous bit, and settled within 3 ns. Fix: p1d now rises and
  falls with the delayed copy (`cells/phases.spice`): the bottom plates switch 2.2-3.7 ns after
  p1 (`phases_tb` at the six crossings of `make crossings`), after the decision; bottom-plate sampling needs only
  p1d's late fall, which is unchanged (non-overlap 5.9-7.1 ns, as before). comp_kick's trap pass then: tt 0 decisions against
  5 mV or more (5 before), dynamic offset -1.5 / +0.7 mV (-9.5 / +8.6 before); ss_cold 0 (7),
  +0.5 / -0.4 mV (-10.5 / +8.7); ff_cold 0 (7), -1.5 / +0.9 mV (-13.2 / +11.3). The main job
  at tt: 0 decisions against 5 mV or more, 74,733 iterations.
- **With the mend, the comparator's SR latch lost a bit at p1's fall (F2).** comp_kick's trap
  pass at ss_hot: a correct decision on +403 mV (cycle 84) was lost when p1 fell, q flipping in
  one 0.3 ns step while both of its inputs were inactive (sn 1.50 V, rn 1.63 V), which a NAND
  latch cannot do: the simulator, as in F2. Over phi1's straight 1 ns fall the steps grow from
  its breakpoint (0.1, 0.2, 0.4 ns) and p1 falls 0.5-0.7 ns after phi1 starts to fall, inside the
  0.4 ns step. Corners on phi1's fall resolve it (0 decisions against 5 mV or more there), but
  cost more than the budget allows (mod_dc at tt, 1.8 V, +0.9 FS, 2026-12-25):

  | phi1's fall | Newton iterations at tt |
  |---|---|
  | straight (now) | 74,733 |
  | corners at 186.5, 186.75, 187.25 and 187.5 ns | 89,307 |
  | corners at 186.5 and 186.75 ns | 84,292 |
  | the same with trtol 60 | 82,814 (another bitstream: v2 peak 526 mV) |
  | the same without the rise's 1.25 ns corner | 82,504 |

  So the decks keep the straight fall; `gross_errors` (held at 0 on every run) catches such a loss
  where it happens (it did, in the next CI: next note).
- **In the CI of c2ae313 (the mend of R23) the latch lost bits at p1's fall at ss_hot (F2).**
  At tt, ss_cold and ff_cold none of the 36 modulator runs gave a decision against 5 mV or more
  (the mend works there); at ss_hot 6 of 12 did: 9 bits in all (1-4 a run) decided right and
  lost as p1 fell, 7 of them on a held v2 of 86.5-90.8 mV (`gross_errors`), 2 on 40.6 and
  42.3 mV. The bit lost in cycle 38 at 1.62 V, +0.9 FS, +-0.5 V let v2 run to a swing margin
  of -135.9 mV (swing_low_supply_slow); half_scale_quiet (1 engage) and half_scale_offset
  (4 cycles) were missed by lost bits too. Cause, the simulator: the first 15.26 us of the worst run (ss_hot, 1.62 V,
  +0.5 FS, +-1.0 V), saved inside the comparator, take one 0.4 ns step over p1's fall
  (15,248.8-15,249.2 ns), in which the phase chain, the comparator's reset and the SR latch all
  move, and the latch ends it half flipped (q 1.04 V, qb 0.41 V) with both of its inputs
  inactive (sn 1.63 V, rn 1.51 V). The same 15.26 us under gear at reltol 1e-5 (244,205
  iterations) hold q at 0 through the fall, with the high side om no lower than 1.603 V and sn
  no lower than 1.618 V: the circuit has no such disturbance. Tries, each on the runs that had
  failed and on the costliest runs (`signoff sim signoff/estam.toml mod_dc --corner C --at ...
  -j 1` on copies, four at a time, 2026-12-25):

  | try | ss_hot runs that had failed | Newton iterations, tt 1.8 V +0.9 FS | ff_cold 1.98 V, -0.9 FS, +-1.0 V |
  |---|---|---|---|
  | xmu 0.2 | 1.62 V +0.5 FS +-1.0 V: 0; +0.9 FS +-0.5 V: 1 against -51.6 mV, at the decision | 79,366 | 92,952, 3 bits lost at p1's fall |
  | gear, trtol 40 | +0.5 FS +-1.0 V: 1 lost at p1's fall, 3 more against 40.8-47.6 mV; +0.9 FS: 0 | 86,854 | 97,199, 0 |
  | a corner at 186.5 ns on phi1's fall (on its line, so the edge is the same) | both 0 | 78,217 (79,153 at +-1.0 V) | 107,990, 0 |
  | the sr latch's load, the first decision buffer, 0.5/1 -> 2/4 | 0 in all five tried (+-0.5 and +0.9 FS, +-0.5 V; +-0.5 FS, +-1.0 V) | 74,689 | 91,180, 0 |

  Fix: the last (`cells/phases.spice`). Its gate capacitance on q and qb holds the latch
  over the same 0.4 ns step (q 0.00 V at its end, the step's times unchanged) and costs no
  iterations; the comparator's delay at 1 mV rose by 0.03-0.05 ns (comp_tb at the six crossings
  of `make crossings`: 0.58-1.24 ns against its 20 ns budget, every +-1 mV decision right);
  phases_tb unchanged (gap_min 5.90-7.15 ns). The corner on phi1's fall cost ff_cold over its
  100,000 budget. comp_kick with the larger buffer and the corner of the next note (cells and
  decks of 902a281, 2026-12-25), at every corner, trap and gear runs: no decision against 5 mV
  or more, none undecided, 0 of 6 memory tests wrong; under gear the dynamic offset is -1.1 /
  +0.8 mV at tt, -0.9 / +0.9 at ss_hot, -1.0 / +0.1 at ss_cold and -1.4 / +1.3 at ff_cold, the
  longest decision 0.58, 0.74, 1.94 and 0.60 ns (1.04-1.18 million iterations a gear run).
- **In the CI of a779c77 the decided StrongARM latch flipped after p1d's rise (F2).** 47 of the 48
  modulator runs gave no decision against 5 mV or more, the 12 at ss_hot among them (the larger
  buffer holds there). At tt, 1.62 V, +0.5 FS, +-0.5 V (half_scale_quiet's run) the comparator
  decided cycle 48 right on a held v2 of -51.0 mV (the bit fell 0.9 ns after p1's rise); 2.7-3.9
  ns after p1's rise, in the 1.19 ns step that followed p1d's edge (22,487.99-22,489.18 ns), the
  StrongARM latch went from om 1.619 V, op 0.000 V to om 0.12 V, op 1.56 V, and sn fell and set
  the SR latch (`gross_errors` 1). Over that step v2p, v2n, vdd and p1 moved by less than 5 mV
  and v2 stayed at -60 to -58 mV: nothing in the circuit turns a latched StrongARM over. The
  same deck with one more corner on phi1's top (on its line, so the edges are the same) gives no
  error there: the placement of the steps, so the simulator. Tries on that run and on the main
  job (ngspice with signoff's start-up file on copies of that CI's run decks, 2026-12-25):

  | try | the failing run: decisions against 50 mV or more (Newton iterations) | main job, tt, 1.8 V, +0.9 FS |
  |---|---|---|
  | itl4 6 (a time point that needs more Newton iterations is retried shorter) | 1 (71,412: the same count and result) | 74,689 |
  | corners at 2.5 and 3 ns | 0 (75,661) | 79,238 |
  | a corner at 3 ns in place of the 1.5 ns one | 0 (71,365) | 75,805 |
  | a corner at 3 ns added | 0 (73,674) | 77,604 |

  Fix: the last, in both modulator decks and in comp_kick. It keeps the corners that resolve the
  decision and costs 1,200-2,900 iterations a run: ss_hot, 1.62 V, +0.9 FS 78,154 (75,579 before);
  ss_cold, -0.9 FS, +-1.0 V 88,014 (85,198); ff_cold, 1.98 V, -0.9 FS, +-1.0 V 92,412 (91,180),
  each with no decision against 5 mV or more. In the CI of 902a281 (48 mod_dc runs, eight side
  by side): no decision against 5 mV or more in any run; 73,378-78,658 iterations a run at tt,
  77,916-78,408 at ss_hot, 86,565-88,341 at ss_cold, 81,182-92,412 at ff_cold; the whole CI
  1,426 s.
- **A delayed evaluation made it worse in the decks.** The comparator's clock through an
  inverter, 48 kohm of poly into 200 fF and a second inverter decided 8.9 ns after clk at tt
  (13.8 ns at ss_cold, 6.7 at ff_cold; comp_tb right at +-1 mV at all four corners). In the
  modulator at tt, 1.8 V, +0.9 FS it gave 5 decisions against 50 mV or more and v2 ran to
  1.43 V. Cause: the decision left the cluster of fine steps that the p1 edge's breakpoint
  makes, and there trtol 20 stepped over the regeneration again. Reverted. Open: a mend of the
  glitch (at its source in int2, or a later decision) needs a time-step control that resolves
  the latch wherever it decides; `gross_errors` stays gated at 0 and `decision_errors` printed.

## First OTA for noise (cells/ota1.spice, cells/int1.spice, benches/int1_ac.sp)

- **The first OTA was three times over its noise share (R31).** `int1_ac`'s `.noise` of the
  summing nodes in p2 (the OTA devices' share, in band plus folded over the OSR, times 2.25) gave
  1.16 nV^2 at tt and 1.53 at ss_hot against 0.5 (signoff sim on the cells of d22a334,
  2026-12-25). The four 6 um^2 NMOS sinks made three quarters of the in-band part, and the pair's
  gm (0.64 mS at ss_hot, gm/Id 11.7) was below the PMOS sources' (0.81 mS), so the sources and
  sinks added 1.8 times the pair's own white noise. Fix: a cell of its own, `ota1` (the second
  OTA needs bandwidth, not this): the pair at 100 um^2 and W/L 100 (gm/Id about 17) on a 200 uA
  tail, sinks at L = 3 um, sources for 31 uA of cascode current, and a crossed 2 x 0.43 pF load
  on int1's outputs that brings the loop's crossing to 42-62 MHz. Then 0.12-0.21 nV^2 at the
  four corners (signoff sim int1_ac, fsr 0, 2026-12-25).
- **Sinks at L = 3 um on the 1 um ib diode ran 50% over their ratio.** With the ib-mirror sinks
  12/3 um the output common mode fell to 0.07 V at tt: they drew 15.5 uA where 10 were meant, more
  than the cascode current left for them (sources 107 uA, pair 100). 8/3 um then failed at
  ss_cold (output common mode 0.2 V), where the bias current is two-thirds and the cascode current
  only 9 uA. Fix: 4/3 um ib sinks (about 5 uA), the rest on the CMFB control, and sources of
  168 um for 31 uA of cascode current at tt (14 uA at ss_cold).
- **Output common mode 66-125 mV above VCM.** The SC CMFB holds the sinks' control at the
  replica diode's voltage plus the output's offset from VCM, and the 12/3 um replica at 10 uA
  sat 97 mV below the control that the CMFB sinks needed at 27 uA. Fix: the replica at the sinks'
  density at ss_hot (4.6/3 um): output common mode 0.770-0.815 V at the four corners.
- **One cell for both OTAs left the second without phase margin.** The noise sizing in the
  shared cell gave the second integrator 78-138 MHz and 52-59 deg in its hold phase (schematic,
  tt and ss_hot). Fix: `ota1` for the first integrator; `ota` stays the second's, mended for
  bandwidth on its own.
- **The first OTA's common mode settled late after rst.** With the sinks' gates at L = 3 um on
  the CMFB control and 50 fF refresh caps, v1's common mode was still 92 mV off at rst's fall at
  ss_cold (`cm_step_mv` 99, against 42 at most before). Fix: sense and refresh caps 0.2 pF each:
  66.6 mV there (signoff sim mod_dc, ss_cold, +-0.5 V, +0.9 FS), settled by cycle 10.

## Second OTA for bandwidth (cells/ota.spice, layout/int2.py)

- **The second integrator missed 25 MHz at two crossings and 30 MHz at tt (R34).** Extracted,
  lowgain 2: 26.8 MHz at tt, 21.3 at ff_rc_high and 21.9 at tt_rc_high. Cause: the 50/2 um
  input pair put 0.50 pF of gate on each summing node, beside Cf2 = 0.6 pF, so the charge-return
  phase (feedback factor 0.26) had little bandwidth to spend. Fix: the pair 40/1 um (0.19 pF a
  gate, W/L 40 for 7% more gm), dummies to match, and the tail, pair, source and sink rows next to
  each other so the folding nodes are short (their wiring 37.2 -> 33.4 fF). Extracted: 37.0-105.4
  MHz and 63.9-69.8 deg at the four corners, 27.8-125.2 MHz and 63.0-70.2 deg at the six
  crossings, at no more current (signoff run int2.toml and signoff sim at the crossings,
  2026-12-25). Tries that missed, schematic at tt: a 20/1 um pair gave 39.8 MHz but 61.0 deg in
  the hold phase, whose feedback factor then rises to 0.73 and puts the crossing near the
  folding-node pole; 20/0.6 um 55.3 deg; 60/1 and 80/1 um 57.6-57.7 deg at lowgain 1 (their own
  capacitance adds lag); 10 uA more cascode current bought 1.3-1.6 deg for 20 uA; a crossed
  2 x 25 fF output load gave 4 deg but cost 16% of the lowgain-2 bandwidth (ff_rc_high about
  23 MHz extracted). The folding node's capacitance, mostly the sources' own drain, limits the
  margin: 20 fF there costs 2.6 deg.

## Comparator's SR latch (cells/comparator.spice)

- **In the CI of 896faca the comparator lost two bits at ss_cold (F2).** half_scale_quiet's run
  (ss_cold, 1.62 V, +0.5 FS, +-0.5 V) gave `gross_errors` 1; the other 47 modulator runs gave no
  decision against 5 mV or more. The run's deck, saved whole (ngspice on a copy, 2026-12-25):
  cycle 80 decided right on a held v2 of -76.1 mV, and 65 ns into p2 the NAND SR latch flipped in
  one 2.46 ns step with both of its inputs inactive (sn, rn 1.62 V) and no edge anywhere; cycle
  101 decided right on +38.3 mV, and the StrongARM latch turned over in the 1.8 ns step after
  p1d's rise, which comes about 4.5 ns after phi1 rises at ss_cold, past the 3 ns corner. In the
  held state the NAND latch's stack node under its high output floats, held only by an off
  device and the kit's leakage: in that run the two stack nodes ranged from -0.38 to 2.40 V,
  beyond both rails.
  Tries on that run and on the runs that the first try broke (copies of the CI's run decks with
  the latch replaced, one ngspice each, up to five at a time; Newton iterations from `rusage`):

  | SR latch | ss_cold, 1.62 V, +0.5 FS, +-0.5 V | ff_cold, 1.98 V, +0.9 FS, +-0.5 V / +-1.0 V | tt, 1.8 V, +0.9 FS |
  |---|---|---|---|
  | NAND, cross-coupled gates on the bottom nfets (CI of 896faca) | 2 against 76.1 and 38.3 mV (88,367) | 0 / 0 | 77,701 |
  | NAND, sn and rn on the bottom nfets, so the stack nodes sit at vss while it holds | 0 (88,394) | 1 against 437.6 mV / 1 against 444.1 mV | 78,069 |
  | cross-coupled keepers set and reset by single devices, no stack | 0 (86,258) | 0 / 0 (90,796 / 92,364) | 77,420 |

  The first try (the stacks swapped) was stopped after 22 of the 48 modulator runs (`signoff sim
  signoff/estam.toml mod_dc -j 4`): both misses were bits decided right at the detector's engage
  and lost in the 0.4 ns step over p1's fall, with the q side's stack node, now floating while sn
  was low, kicked to -0.50 V by sn's fall. Fix: the last (`cells/comparator.spice`): set and
  reset by a 1/0.18 um nfet on one side and a 2/0.15 um pfet on the other, the state held by
  0.42/0.5 um keepers, so no node of the latch floats. `comp_tb` at the six crossings of `make
  crossings`: every +-1 mV and +-100 mV decision right, delay at 1 mV 0.56-1.21 ns (0.58-1.24
  before). mod_dc at ss_cold, every row's inputs (`signoff sim signoff/estam.toml mod_dc --corner
  ss_cold -j 4`, 16 runs): `gross_errors` 0 in all, 85,717-87,370 iterations; one decision
  against 12.1 mV (ss_cold, 1.62 V, +0.505 FS, +-1.0 V, cycle 84; next note). The StrongARM's
  turn-over after p1d's late rise was not seen again in these runs, but its cause, long steps
  over p1d's rise at ss_cold, is not removed: `gross_errors` stays gated at 0 on every run and
  catches it.
- **The held latch still flipped 65.7-65.9 ns into p2 (F2).** That decision against 12.1 mV,
  saved whole: the keeper latch decided right and flipped 65.9 ns into p2, in one 2.38 ns step
  after a 23.3 ns one, with every input of it still; cycle 80 of the CI's run flipped the NAND
  latch at the same instant (65.7 ns, 2.46 ns after 24.1 ns). It is where the steps, doubling
  from phi2's edge, first reach the 40 ns largest step. The same two runs with Sparse in place of
  KLU: the NAND latch's clean to 45 us, the keeper latch's flipped at 16.4955 us, again 65.8 ns
  into p2, so the solver is not the cause. With steps of at most 20 ns (`tran 40n 62.7u 0 20n`)
  both were clean (copies of the run decks, one ngspice each, 2026-12-25):

  | run | largest step 40 ns: flips, Newton iterations | 20 ns |
  |---|---|---|
  | ss_cold, 1.62 V, +0.5 FS, +-0.5 V, NAND latch, to 45 us | 2, 63,261 | 0, 63,662 |
  | ss_cold, 1.62 V, +0.505 FS, +-1.0 V, keeper latch, to 36.9 us | 1, 51,217 | 0, 51,912 |
  | tt, 1.8 V, +0.9 FS, +-0.5 V (the main job), keeper latch | 0, 77,420 | 0, 79,244 |
  | ff_cold, 1.98 V, +0.9 FS, +-0.5 V, keeper latch | 0, 90,796 | 0, 93,405 |

  Fix: 20 ns in both modulator decks. mod_dc at tt, every row's inputs (`signoff sim
  signoff/estam.toml mod_dc --corner tt -j 4`, 16 runs): no decision against 5 mV or more,
  75,493-80,302 iterations. In the CI of cd4d2a3 (48 mod_dc runs, eight side by side): no
  decision against 5 mV or more in any run; 75,493-80,302 iterations a run at tt, 79,434-80,262
  at ss_hot, 87,271-88,677 at ss_cold, 82,885-94,852 at ff_cold; the whole CI 1,815 s. Open
  (budget only): the run at tt, 1.8 V, +-1.0 V, -0.9 FS took 80,302, 0.4 % over the 80,000
  budget at tt; on the pending list.

## Model and its block benches (model/, estam/model_ota.py, estam/model_comp.py, estam/agree.py)

- **The folded-noise check could not read a source of its own size.** With only the first OTA's
  folded white noise on (0.1-0.3 nV^2 in band), the in-band noise of the bitstream less that of
  the same input and seed without it read 0.93-1.25 of the source on the example parameters:
  the difference of two noise estimates of about the quantization noise's size, each with the
  scatter of 512 band bins. Fix: the source at 16 times its variance against the same input and
  seed without it, then divided by 16 (`model/figures.py`): 1.00-1.02 there. Rows
  `model_folded_check` and `model_folded_check_hi` (0.8-1.2) hold it at every corner.
- **A floating source's DC sweep fell back to gmin stepping at almost every point.** The OTAs'
  transfer sweep (`benches/model_gain.sp`) first swept a floating voltage source between the
  fixture's two inputs, as mod_dc's edge probe does: under signoff's start-up (`ngbehavior=hsa`)
  it took 138 s at tt, 14 s without hsa. Fix: the fixture driven from one grounded source through
  voltage-controlled sources. mod_dc's edge probe still sweeps floating sources; whether it pays
  the same was not tried.
- **The slew measurement refused an OTA that did not slew.** It takes the rate of the largest
  step that the switches pass and requires a step 0.7 times as large to change at least 0.85 times
  as fast (a linear step changes 0.7 times as fast). At ss_hot the second OTA's smaller step
  reached 0.89-0.90 (the first required 0.9, lowered to 0.85); with the planted fault
  `int1_unit_small` (lighter loads) the first OTA's reached 0.82 and the bench stopped. Fix: the
  bench reports the largest step's rate and says in its log when it is only a lower bound (a lower
  slew rate gives the model more settling error, not less).
- **The held v2 of the comparator's bench missed its targets by up to 4 mV.** The stimulus set
  v1 from the drawn ratios (v2 += 7/12 v1 - y/6). Cause: the extracted integrator's step, fitted
  on a tt run, is v2 += 0.5778 v1 - 0.1666 y + 0.0013 y' - 0.0011 v2 (y' the bit before). Fix:
  the stimulus uses the fitted step; the figures use the held values themselves, so the fit only
  decides where the tests land.
- **The comparator's threshold jumped by up to 3 mV between readings.** Under the modulator
  decks' options (trap, trtol 40, chgtol 1e-14) decisions within 0.5-1.8 mV of the threshold at
  tt and ss_cold, and about 3 mV at ff_cold, are not in order with the held v2, and comp_kick's
  `flip_point` went to one end of that band (ff_cold: -3.24 / -0.26 mV after -400 / +400 mV).
  Fix: the threshold is read as the input above which as many tests lie as were decided +1, which
  stays inside the band (ff_cold: -1.73 / +0.88 mV). Open: the 0.2 mV the model aims at is not
  reached; the scatter itself is not in the model. The comp_kick table in the README predates
  both OTA mends and the new SR latch: comp_kick's trap part rerun at tt on today's cells gives
  +0.10 / +2.17 / -0.25 mV (static, after -400, after +400), 1.2-1.4 mV from its row.
- **The first model faults tried did not move the model's row.** The first OTA's input pair at
  w=10 l=0.15 (1.5 um^2, 67 times smaller) raised the in-band flicker from 0.085 to 0.68 nV^2
  only (the kit's flicker at l = 0.15 grows far less than 1/(W L)): 78.35 dB at tt, met. The pair
  at w=1 l=1 stopped the OTA (no loop crossing in int1_ac: a crash, not a catch). The CMFB sinks
  at w=0.6 l=0.15 (400 times smaller): flicker 1.06 nV^2, 76.4-76.5 dB at tt and ss_hot, met.
  Chosen: the first integrator's capacitors drawn with the second's unit (`int1_unit_small`):
  kT/C five times larger, 74.7 dB at tt (76.4 at ss_cold), so the row misses.

## Bias current at the fast, hot corner (cells/bias.spice)

- **Swing missed at the fast transistors and passives, 1.62 V, 105 C** (row swing_fast_hot,
  `signoff sim signoff/estam.toml mod_dc --corner ff_cold --at temp=105 --at vdd=1.62` on commit
  dbc56e6): -30.9 mV at +-1.0 V and -30.6 mV at +-0.5 V, -0.9 FS; the first OTA's 50 dB edge
  497 mV against v1's 527.8 mV peak, the second's 511 mV against v2's 519.7 mV. The crossings'
  benches at that corner (`signoff sim tools/crossings.toml BENCH --corner
  ff_hot_low_supply_rc_low`, same commit): det_mc's clip margin 57.1 mV against the 100 mV of
  row detector_margin, bias_start's current 14.9 uA against the 10 uA the OTAs were sized for.
  Cause: the beta multiplier's current goes as 1/(mu R^2); the high-resistance poly's +0.05 %/K
  offsets little of the mobility's fall with temperature, and its -15 % at res low adds. Every
  OTA current is a copy of it, and each device of the output stacks needs more headroom. The
  locked corners never combine fast transistors, 105 C and 1.62 V. Fix (commit 50456b7): the
  resistor in n+ diffusion (the kit's model: +0.14 %/K, 120 +- 12 ohm/sq over the corners).
  The same runs on that commit: 11.8 uA, 71.9 mV worst on the row (the CI of 50456b7 agrees),
  edges 601 and 611 mV, clip margin 164.9 mV. The plan named a poly resistor (design review
  F5).
- **A dc sweep after a transient lost the bias** (ngspice 45). With the diffusion resistor every
  edge probe stopped at that corner: mid-swing gain 38 dB in mod_dc and 22.9 dB in det_mc, the
  output common mode at 1.2-1.3 V. Cause: in a dc sweep that follows a transient, the junction
  diodes of the kit's diffusion resistor (D elements) carry 1.35 uA at 0.11 V reverse where op
  and tran give 0.38 nA (the bias cell alone at that corner: tran, op, then a sweep of an
  unrelated source), and the bias current moves; why ngspice does so was not traced. Without the
  transient, or after `reset`, the sweep agrees with op and tran, and so does op after a
  transient. Fix: `reset` before the dc parts of mod_dc.sp and det_mc.sp.
