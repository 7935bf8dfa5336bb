# Review table

One line for each finding of the plan's design review (R0-R10) and of the second review of the
plan (cases 1-3), with the run or test here that answers it and what that run showed. "Schematic"
means the kit's transistors, MIM capacitors and poly resistors with estimated wire loads; nothing
is drawn yet. Runs named `signoff sim ...` were single runs at one corner made while designing;
runs named "CI" are from the whole `signoff run` recorded in the README.

| id | finding | answered by | what it showed |
|---|---|---|---|
| R0 | Releasing Cx by discarding its charge throws away two thirds of the state | `cells/int2.spice` returns Cx's charge for one p2 (`rtn`), with `rtn` rising before `lg` falls (`cells/gainctl.spice`); `benches/gainctl_tb.sp` measures the lead; `benches/mod_swing.sp` counts the cycles whose bits differ between an adaptive and a fixed-gain modulator at the same input (`bits_differ`) | gainctl_tb at every corner: 0 errors, rtn leads lg by 0.85-2.14 ns. In the mod_dc run at tt (plot `docs/img/mod_dc_tt_fsr0_pos.png`) each release shows v2 stepping from about 0.1 V to about 3 x 0.1 V plus one increment. At full scale both loops overload, so the bits differ there as expected; `bits_differ` at an input that clips neither is not run yet |
| R1 | The detector engages at half scale | INT2 scaled to v2 = x2/3 (Cf2 = 6 Cd2, Cx = 2 Cf2, Cs2 = 3.5 Cd2); rows half_scale_quiet and the project's half_scale_offset | CI run of 2026-12-23: 0 engages at +-0.5 FS in all 12 runs at tt, ss_hot, ss_cold (highest v2 peak 325 mV); ff_cold not measured (run time, pending) |
| R2 | The engage acts one step late, so v2 overshoots VH by a full-gain step | VH = 0.42 V with the 50 dB edge measured in the same deck; row swing_low_supply | mod_dc at tt, fsr 0, +0.9 FS: v2 peak 533 mV (VH plus one step, as planned), 50 dB edges +-917 mV, margin 385 mV; CI run: worst margin 139 mV (ss_hot), ff_cold not measured |
| R3 | Start-up is counted as operation, and nothing resets | pin `rst` (integrators shorted, Cx out and empty, gain latch cleared); every modulator run starts from a supply ramp with rst held 10 us after it; engage counts, peaks and the decoded value use cycles 300-428 after rst falls (`estam/mod_dc.py`, tested in `tests/test_measure.py`) | every mod_dc and mod_swing run |
| R4 | One reference pair per Schmitt trigger cannot give VH and VL | `cells/window.spice`: one 50-unit poly ladder on VREFP..VREFN with taps switched by `lg`; the triggers' own hysteresis is 18-34 mV; `benches/det_mc.sp` | det_mc (no mismatch) engage/release 426/93 mV at tt, 434/84 mV ss_hot, 418/100 mV ss_cold, 419/101 mV ff_cold; 3 VL < VH at each |
| R5 | Standard-threshold switches do not conduct mid-range at ss_cold | `cells/tg.spice`: lvt transmission gates, nfet 2/0.15, pfet 6/0.35 | `int1_ac` sweeps a tg over 0.3-1.3 V and prints ron_max_kohm at every corner: 5.56 kohm at ss_cold (`signoff sim signoff/estam.toml int1_ac --corner ss_cold --at fsr=0`), within the 10 kohm budget |
| R6 | The 50 dB swing edge was budgeted only at -40 C | the edge is measured in the same deck as the swing, at every corner (mod_dc's edge probe; det_mc's DC edge under mismatch) | edge probe without mismatch: +-0.914 V tt, +-0.594 V ss_hot, +-0.906 V ss_cold. ss_hot misses the +-0.6 V budget by 6 mV; the rows hold their own limits (README) |
| R7 | The charge-return phase loads INT2 hardest and was in no stability case | `benches/int2_ac.sp` at lowgain = 0, 1, 2 (2 = Cx from X to VCM) | lowgain 2: 31.3 MHz / 70.8 deg at tt, 31.8 / 70.7 ss_hot, 89.4 / 70.9 ss_cold, 39.0 / 71.2 ff_cold: above the 30 MHz budget at every corner |
| R8 | x1 from a zero start sits at the 0.6 V edge | Cf1 = 7 Cu (`cells/int1.spice`) | mod_dc at tt: v1 peak 488 mV (fsr 0) and 433 mV (fsr 1) in the settled window, edges +-917 mV |
| R9 | The rows multiply into more transistor transients than 30 minutes holds | fixed run length (ramp + rst + 440 cycles), one thread a run, only the needed nodes saved, trapezoidal integration with KLU and looser current tolerance (checked to give the same bits as the defaults), the project's extra half-scale row at the slow corners only | one mod_dc run 5.3 min on one core at tt (over the 4-minute budget), over 20 min at ff_cold (those rows pending); the whole CI 3745 s on 8 cores |
| R10 | Noise budget of 1.5 nV^2 leaves no SNDR margin | Cs1 = 2 Cu = 0.5 pF; OTA1 input pair 50/2 um (100 um^2 a device) | the .noise estimate belongs to the model, not built yet (pending) |
| 1 | Decimator word wraps to negative full scale on positive overload | not built yet: the rule (at least 23 bits inside, saturate at 2^21 - 1, a run of at least 382 ones in the bench) stands in the decimator's entry of `signoff/pending` | - |
| 2 | Half-scale row can pass while the detector engages, or stays engaged | the project's row half_scale_offset: inputs of +-0.505 FS at 1.62 V at the slow corners (+-0.495 FS is not run, to keep CI within its time), counting every cycle with the gain state high since rst fell (`mod_dc.gs_cycles`) | CI run of 2026-12-23: 0 cycles in all 8 runs |
| 3 | OTA2's phase margin is not measured in the hold phase, where it is lowest | `benches/int2_ac.sp` (and `int1_ac.sp`) report pm_deg as the lower of the integration (p2) and hold (p1) phases | the hold phase is the lower in every run: int2 at tt 70.8 / 65.7 / 70.8 deg (lowgain 0 / 1 / 2) against 84.9 / 79.6 / 96.7 in p2; it meets 60 deg at every corner |
