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
