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

Status: **first cut on transistors at typical** (schematic: kit devices, MIM capacitors, poly
resistors, estimated wire loads; nothing is drawn yet). The model, the decimator, the drawn
second integrator and the datasheet are not built yet; `signoff/pending` lists them.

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
<!-- results end -->

Waveforms at typical (schematic), from `signoff sim signoff/estam.toml mod_dc --corner tt --at
vdd=1.8 --at fsr=F --at vin_fs=X`, run while designing on 2026-12-23 before the edge probe's sweep
was widened; plots by `tools/plot_mod_dc.py`. v2 climbs past VH, the extra capacitor engages
(gs high) and v2 drops to a third; it decays to VL, releases, and v2 steps back up threefold. The
decoded values are the bits over the shaded settled window.

![+0.9 FS, +-0.5 V range](docs/img/mod_dc_tt_fsr0_pos.png)
![-0.9 FS, +-1.0 V range](docs/img/mod_dc_tt_fsr1_neg.png)

## Open items

`signoff/pending` (printed at the end of every CI run) lists what is not met or not built: the
three modulator rows not measured at ff_cold (a run there takes over 20 minutes), the model's
SNDR and agreement rows, the decimator's rows, and the parts not built yet (model, decimator,
drawn second integrator, layout, model and logic faults, datasheet).

## Run times

- One full-modulator run (`benches/mod_dc.sp`: supply ramp, 10 us of rst, 440 cycles, with its
  edge probe) took 5 min 15 s on one core: `signoff sim signoff/estam.toml mod_dc --corner tt
  --at vdd=1.8 --at fsr=0 --at vin_fs=0.9`, two such runs side by side on the 8-core machine.
  That is over the 4-minute budget per run; the decks' time-step settings are explained in
  `docs/failures.md`.
- The whole CI (`bash .ci/run` on a fresh clone, 8 cores): CI_TIME.

## Use

Tools the project needs: the sign-off command **`signoff`** (installed on the machine; it judges
every row of the specification: only its last line **SIGNOFF PASS** means signed off; SIGNOFF OPEN
means that all that failed is on the pending list), ngspice, Python 3 with numpy, and the SKY130
kit under `$PDK_ROOT`.

Set-up, two commands:

    bash tools/setup-system.sh                  # Debian packages; checks signoff, ngspice, the kit
    python3 -m pip install -r requirements.txt  # numpy, pytest, matplotlib

The main job, the modulator on transistors at typical with a DC input of 0.9 FS in the +-0.5 V
range (about 5 minutes); it prints the decoded value, the engage count, the swing margin and the
supply power (`make run VIN_FS=-0.9 FSR=1` for another input):

    make

The tests, as CI runs them (the measurement code's tests, then `signoff run` whole on every
configuration in `signoff/`, then the pending list):

    make test

## Files

| path | what |
|---|---|
| `cells/` | one block a file, hand-written SPICE: `ota`, `int1`, `int2`, `schmitt`, `window`, `comparator`, `gainctl`, `phases`, `bias`, `tg` (lvt switch), `inv`, and the top `estam` |
| `benches/` | plain ngspice decks: `int1_ac`, `int2_ac` (stability in the integrator load, both phases), `bias_start`, `mod_dc` (the modulator at a DC input, with a 50 dB edge probe), `mod_swing` (adaptive against fixed gain), `det_mc` (detector under mismatch); `comp_tb`, `phases_tb`, `gainctl_tb`, `ota_edge` are block benches without rows |
| `estam/` | the measurement code (decoding, edges, margins, power), run by signoff after the decks; tests in `tests/` |
| `signoff/` | `estam.toml` (cells, benches, the project's own row, the planted faults), the locked `estam.limits.toml`, and `pending` |
| `tests/faults/` | planted faults, patches applied to a copy by signoff |
| `docs/` | `review.md` (each review finding and the run that answers it), `failures.md` (design failures, cause and fix), `img/` (plots, made by `tools/plot_mod_dc.py`) |
