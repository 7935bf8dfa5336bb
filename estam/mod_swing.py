"""Figures of benches/mod_swing.sp: the peak of v2 from rst falling, with adaptation (v2a) and
without (v2n), the cut cut_pct = 100 (1 - peak_adapt / peak_fixed), and bits_differ, the
cycles whose bits differ between the two modulators (the adaptive gain is meant to change
none while neither integrator clips). Run by signoff as `python3 -m estam.mod_swing`.
"""
import sys

import numpy as np

from estam import measure as m
from estam import post
from estam.mod_dc import SAMPLE_OFFSET, RUN_CYCLES

COLUMNS = ["phi2", "rst", "vddp", "gsa", "gsn", "bsa", "bsn", "v2a", "v2n"]


def figures(d):
    t = d["time"]
    vth = float(d["vddp"][-1]) / 2
    fall, edges = m.cycles_after_reset(t, d["rst"], d["phi2"], vth, RUN_CYCLES)
    edges = edges[:RUN_CYCLES]
    gsa = m.sample_at(t, d["gsa"], edges + SAMPLE_OFFSET)
    gsn = m.sample_at(t, d["gsn"], edges + SAMPLE_OFFSET)
    bsa = m.to_bits(m.sample_at(t, d["bsa"], edges + SAMPLE_OFFSET), vth)
    bsn = m.to_bits(m.sample_at(t, d["bsn"], edges + SAMPLE_OFFSET), vth)
    w = t >= fall
    pa = float(abs(d["v2a"][w]).max())
    pn = float(abs(d["v2n"][w]).max())
    if pn <= 0:
        raise m.MeasureError("the fixed-gain modulator's v2 never left zero")
    return {
        "peak_adapt_mv": 1e3 * pa,
        "peak_fixed_mv": 1e3 * pn,
        "cut_pct": 100.0 * (1 - pa / pn),
        "engages": m.count_rises(np.concatenate([[-1], m.to_bits(gsa, vth)])),
        "fixed_engages": m.count_rises(np.concatenate([[-1], m.to_bits(gsn, vth)])),
        "bits_differ": int((bsa != bsn).sum()),
    }


if __name__ == "__main__":
    sys.exit(post.run("mod_swing.dat", COLUMNS, figures))
