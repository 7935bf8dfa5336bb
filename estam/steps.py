"""Integration error of a modulator run, from the first integrator's steps.

`python3 -m estam.steps RUN.dat ...` reads mod_dc.dat files and prints, for each, the rms
residual of the fit v1[n+1] - v1[n] = a0 + a1 b[n+1] + a2 v1[n] (the bit of the integrating
phase, the held v1 mid-p1) and the input that the steps show, -a0/a1 in units of full scale.
Used to compare time-step options: a run whose steps do not conserve charge shows a larger
residual, and a charge-transfer error moves the input seen.
"""
import sys

import numpy as np

from estam import measure as m
from estam import mod_dc

SKIP = 5     # first cycles after rst, still settling from the reset state


def fit(d):
    t = d["time"]
    vth = float(d["vddp"][-1]) / 2
    fall, edges = m.cycles_after_reset(t, d["rst"], d["phi2"], vth, 0)
    n = int((t[-1] - fall) / mod_dc.PERIOD) - 2
    if edges.size < n:
        raise m.MeasureError(f"{edges.size} cycles after rst fell; need {n}")
    edges = edges[:n]
    bits = m.to_bits(m.sample_at(t, d["bs"], edges + mod_dc.SAMPLE_OFFSET), vth)
    v1 = m.sample_at(t, d["v1d"], edges + 0.75 * mod_dc.PERIOD)[SKIP:]
    bits = bits[SKIP:]
    c, rms = m.step_fit(v1, {"a0": np.ones(v1.size - 1), "a1": bits[1:], "a2": v1[:-1]})
    if c["a1"] == 0:
        raise m.MeasureError("the bit moves v1 by nothing")
    return {"cycles": v1.size, "v1_residual_uv": 1e6 * rms, "input_seen_fs": -c["a0"] / c["a1"]}


def main(paths):
    if not paths:
        print("usage: python3 -m estam.steps RUN.dat ...", file=sys.stderr)
        return 2
    status = 0
    for p in paths:
        try:
            f = fit(m.read_wrdata(p, mod_dc.COLUMNS))
        except m.MeasureError as e:
            print(f"{p}: error: {e}", file=sys.stderr)
            status = 1
            continue
        print(f"{p}: cycles = {f['cycles']}, v1_residual_uv = {f['v1_residual_uv']:.2f}, "
              f"input_seen_fs = {f['input_seen_fs']:.5f}")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
