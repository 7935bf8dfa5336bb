Design review
=============

Each finding of the plan's review (R0-R10), of the second review of the plan (cases 1-3), of
the review of the first transistor modulator (R11-R20), of the review of the corners and the drawn
second integrator (R21-R26), of the review of the model and the run plan (R27-R30), of the review
of the noise budget (R31-R34), and of the project's own runs (F1-F5), with its severity, the fix
or the reason for none, and the test or run here that covers it. "Schematic" is the kit's
transistors, MIM capacitors, poly resistors and the bias cell's n+ diffusion resistor with
estimated wire loads; "extracted" is the drawn second integrator's netlist from Magic with its
capacitance. "CI" is the whole ``signoff run`` whose table stands in the README; other runs name
their command. Severity: high (a binding row fails or cannot be judged), medium (a budget or a
margin is missed, or a row could pass wrongly), low (cost or clarity).

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 30 30

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R0
     - Releasing Cx by discarding its charge throws away two thirds of the state (-1 dBFS:
       75.7 -> 69.4 dB)
     - high
     - Cx returns its charge to Cf2 for one p2 (``rtn``), ``rtn`` rising before ``lg`` falls
       (``cells/int2.spice``, ``cells/gainctl.spice``)
     - ``benches/gainctl_tb.sp`` (rtn leads lg at every corner); the waveforms in the README
       (each release steps v2 up threefold); ``mod_swing.bits_differ``
   * - R1
     - The detector engages at half scale
     - high
     - v2 = x2/3 (Cf2 = 6 Cd2, Cx = 2 Cf2); VH = 0.42 V
     - rows half_scale_quiet (every cycle from rst falling) and the project's half_scale_offset,
       CI
   * - R2
     - The engage acts one step late, so v2 overshoots VH by a full-gain step
     - high
     - VH plus one step kept under the 50 dB edge less 50 mV
     - row swing_low_supply, CI
   * - R3
     - Start-up counted as operation; nothing resets
     - high
     - pin ``rst``; every modulator run starts from a supply ramp with rst held 10 us
     - every mod_dc and mod_swing run
   * - R4
     - One reference pair per Schmitt trigger cannot give both VH and VL
     - high
     - a poly ladder with taps switched by ``lg`` (``cells/window.spice``)
     - rows detector_margin and detector_hysteresis, CI
   * - R5
     - Standard-threshold switches do not conduct mid-range at ss_cold
     - high
     - lvt transmission gates (``cells/tg.spice``)
     - ``int1_ac.ron_max_kohm`` at every corner (5.6 kohm at ss_cold against 10)
   * - R6
     - The 50 dB edge was budgeted only at -40 C
     - medium
     - the edge measured in the same deck as the swing, at every corner
     - mod_dc's edge sweep; det_mc's edge under mismatch
   * - R7
     - The charge-return phase was in no stability case
     - high
     - rows ota2_*, cm2_pm at lowgain 0, 1, 2
     - ``int2_ac`` in CI, on the extracted block in ``signoff/int2.toml``
   * - R8
     - x1 from a zero start sits at the 0.6 V edge
     - medium
     - Cf1 = 7 Cu
     - row swing_low_supply (v1 and v2), CI
   * - R9
     - Too many modulator transients for 30 minutes
     - medium
     - fixed run length, one thread a run, only needed nodes saved; see R13-R15
     - run times in the README
   * - R10
     - A 1.5 nV^2 noise budget leaves no SNDR margin
     - high
     - Cs1 = 0.5 pF, input pair 100 um^2 a device; budget 1.0 nV^2
     - not covered yet: the .noise estimate belongs to the model (``signoff/pending``)
   * - 1
     - The decimator word wraps to negative full scale on a positive overload
     - high
     - not built yet: rule in the decimator's entry of ``signoff/pending``
     - none yet
   * - 2
     - The half-scale row can pass while the detector engages, or stays engaged
     - medium
     - the project's row half_scale_offset (+-0.505 FS, 1.62 V, slow corners, every cycle with gs
       high since rst fell)
     - CI
   * - 3
     - OTA2's phase margin not measured in the hold phase
     - medium
     - ``pm_deg`` is the lower of the integration and hold phases
     - ``int2_ac``, ``int1_ac``
   * - R11
     - The comparator misdecides in the running modulator (tt: 1.6-7 % of settled cycles, abs(v2)
       up to 35 mV)
     - high
     - the simulator's, not the circuit's: trap steps over the latch's regeneration (failure
       notes, modulator bench). chgtol 1e-15, then 1e-16, cut the count but left p1's edge and
       the decision inside one 0.4 ns step. Now phi1 has corners at 0.5 and 0.75 ns on its rise
       and at 1.25, 1.5, 2 and 3 ns on its top, which restart fine steps over p1's edge (at most
       92 ps), the latch's regeneration and p1d's rise (F2), with trtol 40, chgtol 1e-14 and
       abstol 10 nA; without
       the top corners the latch stalled once in ``comp_kick`` at tt. In the tries (mod_dc at tt,
       ss_cold, ff_cold; comp_kick at tt and ss_hot) no decision against 50 mV and none left
       undecided; what remained (5-11 mV) was the comparator's dynamic offset, mended (R23): in
       the CI of 902a281 none against 5 mV or more in the 48 modulator runs
     - ``mod_dc.decision_errors`` (every cycle from rst falling whose bit is not sign(v2 - Vos)
       while abs(v2 - Vos) >= 5 mV) in every modulator run; ``tests/test_measure.py``
   * - R12
     - Excursions far beyond the ideal loop's (tt, +0.88 FS, +-1.0 V: x2 up to 6.0)
     - high
     - open: with clean decisions v2 still peaks 0.655 V at 0.92 FS (ss_hot, 1.62 V); 0.567 V at
       0.88 FS; cause not found. At ss_hot, +0.9 FS, +-0.5 V, a latch flip in the simulator (F2)
       drives v2 to 1.448 V with chgtol 1e-15; CI's decks give 475.5 mV there
     - the R12 sweep at ss_hot, 1.62 V, 0.85-0.92 FS, both ranges (failure notes); row
       swing_low_supply, CI
   * - R13
     - ff_cold runs converge badly (20 Newton iterations a point); a time-out decides whether rows
       are measured
     - high
     - cause found: the kit's nfet_01v8 at L = 0.15 um in the ff corner at -40 C; the logic's
       nfets moved to L = 0.18 um (iterations of an 11 us run at ff_cold 99,833 -> 43,907); the
       time-out is a safety net (60 minutes); xmu 0.4 cut the iterations by 13 % (F3); the bench's
       kit flip-flops have their clocks held low (a quarter of the iterations at ff_cold, 1.98 V;
       pfets of the logic at L = 0.18 um did not help); the phase generator's output nfets in two
       4 um fingers (one 8 um finger at ff, -40 C, 1.98 V: twice the iterations; a whole run
       there 299,571 -> 176,322). With the decks of R11, R25 and R26, in the CI of 902a281: at
       most 78,658 Newton iterations a run at tt and 92,412 at ff_cold (5.9 a point), within the
       budgets of 80,000 and 100,000
     - run statistics in the README; every ff_cold row measured in CI
   * - R14
     - The settled window wastes 200 cycles
     - low
     - window at cycles 100-228, runs end at cycle 240
     - ``estam/mod_dc.py``, ``tests/test_measure.py``
   * - R15
     - The 50 dB edge probe costs time points in every run
     - low
     - the probe is dead in the transient (its sources' transient value is 0) and swept in DC
       after it, in the same deck at the same corner (edges within 2 mV of a 10 mV-step sweep);
       its CMFB hold through 1 kohm and straight gmin stepping cut its DC runs from 138 to 37 s
       (edges within 0.001 mV). Its 79 dead transistors still cost about 9 % of every transient
       point; a second deck would remove that, against this fix's "same deck" (open)
     - every mod_dc run (``edge_neg_mv``, ``edge_pos_mv``)
   * - R16
     - The detector margin holds only for 30 samples
     - high
     - OTA resized: 50 dB edge +-693 mV at ss_hot (was +-612, +-695 mV after the tail change),
       edge sigma halved
     - row detector_margin (30 samples, both temperatures, CI); ``make det300 DET_TEMPS=105``:
       300 samples at 105 C, worst 192.2 mV, sigma 17.8 (the -40 C half not run)
   * - R17
     - A window from cycle 100 misses the start-up peaks
     - high
     - swing peaks and engage counts over every cycle from rst falling; OTA edge at least
       +-0.65 V at ss 1.62 V (+-693 mV at 105 C, +-1034 mV at -40 C)
     - rows swing_low_supply and half_scale_quiet, CI
   * - R18
     - The comparator rule counted the allowed offset as wrong decisions
     - medium
     - the count is taken against the comparator's own threshold (``vos``); mod_dc runs without
       mismatch, so Vos = 0 there
     - ``tests/test_measure.py::test_decision_errors_known_counts``
   * - R19
     - The extracted loop break needs inner net names
     - high
     - sp, sn and the CMFB control net labelled on metal in the top cell; the stability bench
       stops with a clear error when one is missing
     - ``int2_ac`` on the extracted block, ``tests/test_int2_ac.py``
   * - R20
     - Range switching was said to settle in 100 cycles
     - low
     - three to four words are discarded after a range change
     - not covered yet: the datasheet and the decimator come with the next milestone
   * - R21
     - CI runs past what it can afford: 6,637 and 7,021 s of CI's 7,200
     - high
     - runs of 3 us of rst and 150 cycles (R25, R26) at two-thirds of the iterations;
       ``tools/jobs.py`` measures 1, 2, 4 and 8 simulations side by side on the machine at hand
       and ``make signoff`` runs the configurations one after the other with the count of the
       highest throughput; ``.ci/run`` prints its wall time, ``make signoff`` each
       configuration's and the benches' time as a sum (``tools/ci_budget.py``)
     - ``tests/test_jobs.py``, ``tests/test_ci_budget.py``, ``tests/test_run_counts.py``; the
       README's CI budget, from the CI of 902a281 (1,426 s, eight at a time)
   * - R22
     - One simulated misdecision gave a false swing miss (ff_cold, 1.62 V, -0.9 FS: v2 to -1.373 V)
     - high
     - the time-step control of R11 in every modulator deck; ``mod_dc.gross_errors`` (decisions
       against a held v2 of 50 mV or more) held at 0 by four project rows on every run the locked
       rows make
     - rows gross_errors, gross_errors_low_supply, gross_errors_half_scale,
       gross_errors_half_offset and swing_low_supply at ff_cold, CI;
       ``tests/test_measure.py::test_mod_dc_figures_positive``
   * - R23
     - Small decision errors remain with decisions resolved (8-21 mV)
     - medium
     - both causes found (failure notes): the simulator (trap stepping over the latch, mended by
       the time-step control of R11) and the circuit: Cd2's bottom plates switched at the
       decision (p1d rose with p1) and moved v2 by about 15 mV, the threshold following the
       previous decision by 7-14 mV. Mended: p1d rises with its delayed copy, 2.2-3.7 ns after
       p1. comp_kick on the cells and decks of 902a281, gear and trap runs at all four corners:
       0 decisions against 5 mV or more, dynamic offset within +-1.5 mV under gear (before: 5-12
       a corner, 7-14 mV). A delayed evaluation of the comparator, tried
       before, was reverted. In the CI of 902a281 none against 5 mV or more in the 48 modulator
       runs
     - ``benches/comp_kick.sp`` at every corner, ``tests/test_comp_kick.py``;
       ``mod_dc.decision_errors`` printed in every modulator run of CI
   * - R24
     - signoff ran the slow corners' swing inputs twice (8 of 56 modulator runs)
     - low
     - the locked swing row written twice: swing_low_supply at tt and ff_cold, 1.62 V;
       swing_low_supply_slow on dc_error's runs at the slow corners
     - CI: 48 modulator runs and the stretch row's one
   * - R25
     - The bench's two transistor flip-flops cost 15 % of every run
     - low
     - bs and gs loaded by the kit flip-flop's D-pin capacitance from its Liberty (1.68 fF) and
       10 fF of wire
     - ``benches/mod_dc.sp``, ``benches/mod_swing.sp``; counts in the failure notes
   * - R26
     - The settled window from cycle 100 cost 100 cycles a run
     - low
     - the settled window from cycle 15 to 142, runs of 150 cycles; swing peaks and engages still
       from rst's fall
     - ``estam.measure.settled_window``, ``tests/test_measure.py``; dc_error, CI
   * - R27
     - A single triangular window cannot decide the 0.5% FS agreement row: on the ideal loop from
       reset, windows from cycle 10, 15 or 20 decode 0.89-0.91 FS with errors spanning up to 0.8%
       FS
     - high
     - the agreement bench ``agree`` decodes both records with the first integrator's residue
       removed, u = [sum(w y) + 2 (sum of x1 over the second 64 cycles - sum over the first 64)] /
       4160 (``model/decode.py``; the transistors' x1 = 3.5 v1 / vref, v1 read mid-p1), the model
       noiseless; the raw triangular decodes printed beside. In the CI of a3918f8: 0.049-0.079 %
       FS at the four corners, the raw decodes 0.14-0.38 % FS apart
     - row model_agreement, CI; ``tests/test_model_decode.py`` (within 0.01% FS on the ideal loop
       over 0.89-0.91 FS, and the raw decode's spread), ``tests/test_agree.py`` (the transistor
       record's reading on synthetic records of known input)
   * - R28
     - The run plan's caps could not give a 45-minute CI; the model and the flow add to it
     - medium
     - the model and the agreement bench each simulate their blocks once a corner (the OTAs'
       transfer, crossings, slew and ``.noise``; the comparator's thresholds; the detector's
       levels), and the agreement bench one modulator run a corner; the README carries the CI's
       time as a sum. The CI of a3918f8 took 2,736 s on 8 cores, within the 80 minutes set with the
       model (the model bench 321 s a corner on average, the agreement bench 585 s)
     - CI time and ``tools/ci_budget.py``, README
   * - R29
     - The model's noise missed the first OTA's folded thermal noise
     - high
     - the model adds per sample ((Cs1 + Cd1)/Cs1)^2 times the summing node's variance from
       ``.noise`` over 10 kHz-1 GHz (the first OTA's devices, integration phase) and the in-band
       flicker from the 1 Hz-10 kHz spectrum separately, and prints both terms with the closed
       form S_w (pi/2) f_c beside (S_w at 1 MHz, f_c the loop crossing). In the CI of a3918f8
       the check read 0.95-1.04 at every corner in both ranges; in the +-0.5 V range the closed
       form gave 0.061-0.100 nV^2 against 0.062-0.108 from ``.noise``
     - rows model_folded_check and model_folded_check_hi (0.8-1.2), CI;
       ``tests/test_model_noise.py``
   * - R30
     - Two of the model's self-checks were set against figures a correct model misses (the
       textbook SQNR; +3 dB when kT/C doubles)
     - low
     - the ideal loop bit for bit against an independent loop; the in-band quantization noise
       falling 15 +- 1 dB per doubling of the OSR; the floor's move when kT/C doubles against
       10 log10((2k + o + q)/(k + o + q)) from the model's printed terms
     - ``tests/test_model_loop.py``, ``tests/test_model_spectrum.py``, ``tests/test_model_noise.py``
   * - R31
     - The first OTA's noise is about three times its share of the noise budget: the OTA devices'
       share of the summing nodes' noise, in band plus folded over the OSR, times 2.25, gave
       1.16 nV^2 at tt and 1.53 at ss_hot against 0.5; 77% of the in-band part from the four
       6 um^2 NMOS sinks
     - high
     - ``ota1``, the first integrator's own OTA: pair 100 um^2 at W/L 100 on a 200 uA tail, sinks
       at L = 3 um, a crossed 2 x 0.43 pF load on int1's outputs; ``int1_ac`` prints
       ``noise_inband_nv2``, ``noise_folded_nv2`` and ``noise_ota_nv2`` in both ranges at every
       corner; project row noise_ota_nv2, max 0.5 nV^2 in the +-0.5 V range: 0.12-0.21 at the
       four corners, 0.13-0.22 at the six crossings (failure notes)
     - row noise_ota_nv2, CI; ``tests/test_noise.py``; ``make crossings``
   * - R32
     - A source in series with one gate reads the in-band part high (it leaves out the pair's gate
       capacitance)
     - medium
     - the figure is the OTA devices' share of v(xp,xn) from one ``.noise`` run from 1 Hz to 1 GHz,
       split at 10 kHz (``estam.int1_noise``), the fixtures ``noisy=0`` (the script fails if one
       makes noise); 0.5 pF more on each summing node leaves the in-band part within 2% and moves
       the folded part with the loop's crossing
     - ``tests/test_noise.py`` (``test_sim_gate_caps`` runs int1_ac twice at tt)
   * - R33
     - The model's closed form for the folded part counted beta twice
     - medium
     - the folded part is the summing node's integrated noise over the OSR, and ``ugbw_mhz`` is
       the loop gain's crossing; the model takes the summing node's spectrum from ``.noise`` and
       prints the closed form S_w (pi/2) f_c beside, with f_c that crossing (no second beta)
     - rows model_folded_check and model_folded_check_hi (the in-band noise that the model
       measures from its bitstream with that source alone, over noise_folded_nv2, 0.8-1.2), CI
   * - R34
     - The bandwidth lever as first written left no margin at the crossings: the second
       integrator lost about 20% from its corners to the R,C-high crossings
     - medium
     - the first OTA's load set for a crossing of 42.7 MHz at its slowest corner (37.4 MHz at the
       slowest crossing); the second OTA's pair 40/1 um: 37.0 MHz at its slowest corner, 27.8 at
       its slowest crossing; ``make crossings`` holds ota1_ugbw, ota2_ugbw and noise_ota_nv2
     - rows ota1_ugbw, ota2_ugbw, CI; ``make crossings`` (doc/crossings.md)
   * - F1
     - At the crossings with R and C high the extracted second integrator's bandwidth at lowgain 2
       is 21.3 MHz (ff) and 21.9 MHz (tt), against 25
     - medium
     - mended: the second OTA's input pair 40/1 um, not 50/2 (0.19 pF a gate on the summing node,
       not 0.5), and the OTA's rows redrawn next to each other; 27.8 MHz at ff_rc_high, 29.0 at
       tt_rc_high, 37.0 at its slowest corner (R34, failure notes)
     - ``make crossings`` (doc/crossings.md); row ota2_ugbw in both configurations, CI
   * - F2
     - Under trapezoidal integration a node of the gain control's slave latch flips in the hold
       phase with its gate off, and then the comparator's SR output flips with no clock edge (ss_hot,
       +0.9 FS, +-0.5 V)
     - high
     - a simulator artifact: with gear integration the same 14.2 us shows neither flip; gear costs
       1.5 times the iterations and is not in CI's decks (open). Seen again with reltol 2e-3 (tt,
       1.62 V, -0.9 FS: q and qb of the comparator's SR latch swap in one step with both inputs
       inactive); the decks keep the default reltol. Seen once more in comp_kick's trap pass at
       ss_hot after the mend of R23 (a bit lost as p1 fell in a 0.3 ns step); corners on phi1's
       fall resolve it but cost 82,500-89,300 iterations at tt against the 80,000 budget. In the
       CI of c2ae313 it lost 9 bits in 6 of the 12 ss_hot runs (``gross_errors`` up to 4, a
       swing margin of -135.9 mV), in one 0.4 ns step over p1's fall; under gear at reltol 1e-5
       the latch holds. Mended: the SR latch's load, the first decision buffer, 0.5/1 -> 2/4
       (``cells/phases.spice``), which holds the latch over the same step at no cost in
       iterations; xmu 0.2, gear at trtol 40 and one corner on phi1's fall tried first (failure
       notes). In the CI of a779c77 the decided StrongARM latch flipped in the 1.19 ns step after
       p1d's rise, its inputs and supply still (tt, 1.62 V, +0.5 FS: one bit against -51 mV).
       Mended: a corner on phi1's top at 3 ns restarts fine steps over p1d's rise (1,200-2,900
       iterations a run); itl4 6 did not help (failure notes). None in the 48 modulator runs of
       the CI of 902a281. In the CI of 896faca, at ss_cold, 1.62 V, +0.5 FS, the NAND SR latch
       flipped 65 ns into p2 with its inputs still, and the StrongARM turned over in the
       step after p1d's rise, which comes past the 3 ns corner there (``gross_errors`` 1). Mended:
       an SR latch with no series stack, cross-coupled keepers set and reset by single devices
       (``cells/comparator.spice``); the NAND's stacks swapped, tried first, lost two bits at
       ff_cold, 1.98 V (failure notes). The same flip 65.9 ns into p2 with the new latch, where
       the steps first reach 40 ns, went with steps of at most 20 ns in both modulator decks
       (400-2,600 more iterations a run). None in the 48 modulator runs of the CI of cd4d2a3.
       The StrongARM's turn-over after p1d's late rise is not removed; ``gross_errors`` catches
       it
     - rows gross_errors, gross_errors_low_supply, gross_errors_half_scale,
       gross_errors_half_offset, swing_low_supply, CI; the 14.2 us, 20.5 us and 15.26 us reruns
       and the saved reruns of the CI of 896faca (failure notes); ``comp_tb`` at the crossings
   * - F3
     - The whole CI ran past CI's 120-minute limit: 56 modulator runs of 11-14 minutes eight side
       by side (33 at ff_cold, 1.98 V), and signoff runs dc_error's and swing_low_supply's inputs
       twice at ss_hot and ss_cold
     - high
     - xmu 0.4 in the modulator decks (13 % fewer iterations, steps as consistent, by
       ``estam.steps``); the probe's DC runs 3.7 times cheaper; det_mc 44 % cheaper; the stability
       benches' CMFB transient at 20 ns steps, not 0.5 ns; then the decks of R11, R21, R25 and
       R26: the CI of 902a281 took 1,426 s on 8 cores. Options that cut more (bypass, clocks
       without breakpoints, reltol 2e-3) change the results (failure notes). With the mended
       OTAs and the 20 ns largest step (F2) the CI of cd4d2a3 took 1,815 s, and one tt run
       80,302 iterations, 0.4 % over the 80,000 budget (open, on the pending list)
     - README, Run times; ``tests/test_steps.py``
   * - F4
     - Under the modulator decks' options the comparator's decisions within 0.5-1.8 mV of its
       threshold (about 3 mV at ff_cold) are not in order with the held v2, so a threshold read
       at the first flip jumps by up to 3 mV between readings; the model asks for 0.2 mV
     - low
     - the model's bench reads each threshold as the input above which as many tests lie as were
       decided +1 (``estam.model_comp``), which stays inside the scattered band; the scatter is
       not in the model, and 0.2 mV is not reached (open, failure notes). The thresholds are
       0.1-1.7 mV: the loop suppresses them, and the agreement row holds with them
     - bench ``model`` (its ``model_comp`` runs), row model_agreement, CI;
       ``tests/test_model_comp.py``
   * - F5
     - Swing missed at fast transistors and passives, 1.62 V, 105 C (-30.9 mV): the poly beta
       multiplier gave 14.9 uA
     - high
     - n+ diffusion resistor, not the plan's poly: 11.8 uA, 71.9 mV
     - row swing_fast_hot, CI
