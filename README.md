# ESTAM: adaptive-gain sigma-delta modulator IP for SKY130

ESTAM is a second-order, single-bit, fully differential switched-capacitor sigma-delta modulator
for SKY130 (1.8 V devices, MIM capacitors), for sensor chips that digitise bridge and thermocouple
signals from a supply that may sag to 1.62 V: 10 kHz band at OSR 128 (fs = 2.56 MHz), two
differential full-scale ranges (+-0.5 V and +-1.0 V, pin `fsr`), 1.62-1.98 V, -40 to 105 C.
Its second integrator lowers its gain to exactly a third when a window detector sees it near
clipping: an extra feedback capacitor Cx = 2 Cf2 joins empty, so v2 drops to v2/3, and on release
Cx returns its charge to Cf2 for one phase, so v2 goes back to 3 v2. The comparator sees only a
sign, so the bitstream is that of the fixed-gain loop and the decimator needs no correction; the
gain state is a status output (`gs`).

Status: **milestone 0.2**, with its run cost cut: every block on the kit's transistors at every
corner, the second integrator drawn (`layout/int2.py`) and its extracted netlist in every bench
that holds it; the other blocks are schematic (kit devices, MIM capacitors, poly resistors,
estimated wire loads). The model, the decimator and the datasheet are not built yet;
`signoff/pending` lists them.

![the drawn second integrator: OTA (left), switch row, capacitor array with its dummy ring](doc/img/int2_layout.png)

## Block diagram

```
 inp,inn --1k--> [int1: Cs1 (2Cu | Cu by fsr), Cd1 = Cu, Cf1 = 7Cu, OTA + SC CMFB] --v1--+
                        ^ DAC (VREFP/VREFN by bit)                                       |
                        |          +-----------------------------------------------------+
                        |          v
                        |   [int2: Cs2 = 0.35p, Cd2 = 0.1p, Cf2 = 0.6p | Cx = 1.2p, OTA + SC CMFB] --v2--+
                        |          ^ DAC                     ^ lg, rtn (engage, charge return)           |
                        |          |                         |                                           v
                        +------- bit <---- [phases] <---- q,qb ---- [comparator: StrongARM + SR latch] <--+
                                            ^ phi1, phi2               |                                  |
                                                           [gainctl] <-- near -- [window: 2 Schmitt <-----+
                                                             | gs         triggers, poly ladder taps VH/VL by lg]
 [bias: beta multiplier + start-up] --> ib1 (int1), ib2 (int2), ibd (window), ibc (spare)
 bs = bit (buffered) --> decimator (not built yet)
```

Loop, in units of the DAC level: `x1 += (u - y)/2`, `x2 += x1/2 - y/2`, `y = sign(x2)`, with
v1 = (2/7) x1 and v2 = x2/3 (volts, differential). Engage at |v2| > VH = 0.42 V, release at
|v2| < VL = 0.10 V, latched at the p1 -> p2 boundary.

Top pins (`cells/estam.spice`): `inp inn vrefp vrefn vcm phi1 phi2 rst fsr adapt_en bs gs vdd vss`.
References: VCM 0.8 V, VREFP 1.3 V, VREFN 0.3 V. `rst` high shorts the integrators, holds Cx out
and clears the gain latch; `adapt_en` low holds Cx out (test mode).

## Results

<!-- results begin -->
The table of this tree's CI is written here by `tools/readme_results.py` after that run.
<!-- results end -->

The main job at typical (`signoff sim signoff/estam.toml mod_dc --corner tt --at vdd=1.8 --at
fsr=0 --at vin_fs=0.9 -j 1`, the command that `make` runs, on a copy of the decks of
the CI run's commit (Run cost), alone on the machine, 2026-12-25):

| figure | value |
|---|---|
| decoded value, +0.9 FS input, +-0.5 V range | 0.894712 FS (error 0.53 % FS) |
| engages of the extra capacitor; cycles with it in | 4; 98 |
| decisions against the held v2 (>= 5 mV; >= 50 mV) | 1 (cycle 3, -6.8 mV); 0 |
| peak of v1; of v2 | 518.4 mV; 471.2 mV |
| 50 dB edges of the second OTA | -951.3 mV, +951.3 mV |
| swing margin (edge less peak, worst integrator) | 432.9 mV |
| supply power over the settled window | 0.987 mW |
| Newton iterations; time points (rejected) | 72,066; 14,144 (36) |
| time | 103 s on one core |

`signoff sim` judges every row of the bench against the one run it makes, so the rows written for
other inputs (half_scale_quiet, half_scale_offset) read "missed" in its output at 0.9 FS; only
`signoff run` judges each row at its own conditions.

Waveform of that run; plot by `tools/plot_mod_dc.py`. v2 climbs past VH, the extra capacitor
engages (gs high) and v2 drops to a third; it decays to VL, releases, and v2 steps back up
threefold. The decoded value is the bits over the shaded settled window.

![+0.9 FS, +-0.5 V range](doc/img/mod_dc_tt_fsr0_pos.png)

The comparator on the held v2, outside CI (`signoff sim signoff/estam.toml comp_kick --corner
C`, 2026-12-24; the gear run with reltol 1e-5 is the reference, the trap run has the modulator
decks' options):

| corner | dynamic offset after -400 mV / +400 mV | static offset | memory errors | kick at the decision | kick carried | trap run: undecided, against >= 5 mV |
|---|---|---|---|---|---|---|
| tt, 1.8 V | -10.7 / +10.4 mV | -5.7 mV | 0 of 6 | 7.6 mV | 0.09 mV | 0, 5 (5.6-7.9 mV) |
| ss_hot, 1.62 V | -7.5 / +7.0 mV | -5.2 mV | 0 of 6 | 7.1 mV | 0.08 mV | 0, 2 (6.3-7.0 mV) |
| ss_cold, 1.62 V | -10.8 / +10.0 mV | -2.6 mV | 0 of 6 | 6.8 mV | 0.08 mV | 0, 7 (5.6-8.9 mV) |
| ff_cold, 1.98 V | -14.3 / +14.0 mV | -7.3 mV | 0 of 6 | 8.3 mV | 0.11 mV | 0, 7 (5.4-11.1 mV) |

The tt gear run is that of the bench's first version (same circuit, phi1 without the corners);
the trap runs are those of the decks' present options. The threshold follows the previous
decision: the decisions that the decks still give against 5-11 mV are the circuit's, not
mended yet (Open items).

Outside CI:

- Crossings of the ranges: [doc/crossings.md](doc/crossings.md) (`make crossings CROSS_J=2`,
  2026-12-23): every block's rows and budgets hold at the six crossings except the extracted
  integrator's bandwidth at lowgain 2 with R and C high (21.3 MHz at ff, 21.9 at tt, against 25).
- Detector under 300 mismatch samples at ss_hot, 105 C (`make det300 DET_TEMPS=105 DET_J=4`,
  2026-12-23, commit d6141b9's cells and det_mc): detector_margin worst 192.2 mV (sample 6; mean
  256.0, sigma 17.8; none under 150), detector_hysteresis worst 326.8 mV: all 300 met. The
  -40 C half of the target (`DET_TEMPS=-40,105`) was not run here, for time; CI's 30 samples run
  at both temperatures.

## Run cost and CI time

Written from this tree's CI run after it ends.

## Open items

`signoff/pending` (printed at the end of every CI run) lists what is not met or not built yet:
the crossings' bandwidth miss, the model's SNDR and agreement rows, the decimator's rows, the
model, decimator, model fault, logic fault and datasheet, and these open items of milestone 0.2:

| item | state |
|---|---|
| small decisions against the held v2 (R11, R23) | none against 50 mV or more (`gross_errors`, gated at 0 on every modulator run); 0-2 a run against 5-11 mV in the tries of the decks' options (`decision_errors`, printed), within the comparator's dynamic offset of 7-14 mV, which follows the previous bit (table above); not mended |
| latch swaps in one step (F2) | seen with chgtol 1e-15 at ss_hot, +0.9 FS, and with reltol 2e-3 at tt, 1.62 V, -0.9 FS (failure notes); gear or the default reltol keep them; the decks keep the default reltol |
| excursions at 0.92 FS (R12) | v2 peaks 0.655 V at ss_hot, 1.62 V, with clean decisions (failure notes); cause not found |

## Use

Tools the project needs: the sign-off command **`signoff`** (installed on the machine; it judges
every row of the specification: only its last line **SIGNOFF PASS** means signed off; SIGNOFF OPEN
means that all that failed is on the pending list), ngspice, Magic, Netgen, KLayout with its Python
module, Python 3 with numpy, and the SKY130 kit under `$PDK_ROOT`.

Set-up, two commands:

    bash tools/setup-system.sh                  # Debian packages; checks signoff, ngspice, magic, netgen, klayout, the kit
    python3 -m pip install -r requirements.txt  # numpy, pytest, matplotlib, klayout

The main job, the modulator on transistors at typical with a DC input of 0.9 FS in the +-0.5 V
range (it draws the second integrator first, then about two minutes on one core); it prints the
decoded value, the engage count, the decision-error and gross-error counts, the 50 dB edges, the
swing margin and the supply power (`make run VIN_FS=-0.9 FSR=1` for another input):

    make

The tests, as CI runs them (the measurement code's tests, the drawn integrator's GDS, the
measurement of how many simulations at a time the machine serves, then `signoff run` whole on
every configuration in `signoff/`, one after the other, then each configuration's run time as a
sum and the modulator runs' Newton iterations by corner, then the pending list; `make test JOBS=4`
skips the measurement):

    make test

Outside CI: `make layout` (writes `build/gds/int2.gds`), `make det300` (the detector under 300
mismatch samples), `make crossings` (each block's shortest bench at the crossings of the ranges,
into `doc/crossings.md`).

## Files

| path | what |
|---|---|
| `cells/` | one block a file, hand-written SPICE: `ota`, `int1`, `int2`, `schmitt`, `window`, `comparator`, `gainctl`, `phases`, `bias`, `tg` (lvt switch), `inv`, and the top `estam` |
| `layout/` | `int2.py` draws the second integrator with klayout.db; `plot_int2.py` makes its picture |
| `benches/` | plain ngspice decks: `int1_ac`, `bias_start`, `mod_dc` (the modulator at a DC input, with its 50 dB edge sweep), `mod_swing` (adaptive against fixed gain), `det_mc` (detector under mismatch); `int2_ac.sp` is the template of the command bench `estam.int2_ac`; `comp_kick` (the comparator on the held v2: kickback, memory, offsets), `comp_tb`, `phases_tb`, `gainctl_tb`, `ota_edge` are block benches without rows, not run in CI |
| `estam/` | the measurement code (decoding, decisions, edges, margins, power, the step fit of `estam.steps` that compares time-step options) and the stability bench of the drawn integrator; tests in `tests/` |
| `signoff/` | `estam.toml` (cells, benches, the project's own rows, the planted faults), `int2.toml` (the drawn integrator: DRC, LVS, its rows extracted, the layout fault), the locked limits files, and `pending` |
| `tests/faults/` | planted faults, patches applied to a copy by signoff |
| `tools/` | set-up, the README's results table, the waveform plot, the crossings run, `jobs.py` (simulations at a time, measured), `ci_budget.py` (a signoff run's time as a sum), `run_counts.py` (the modulator runs' Newton iterations by corner) |
| `doc/` | `design_review.rst` (each review finding, its severity, fix and the run that covers it), `failures.md` (design failures, cause and fix), `crossings.md` (generated by `tools/crossings.py`), `img/` (plots, each made by a committed script) |
