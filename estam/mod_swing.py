"""Post-processing of benches/mod_swing.sp: peak second-integrator swing over the settled
window, with adaptation (v2a) and without (v2n), and the cut in percent:
    cut_pct = 100 (1 - peak_adapt / peak_fixed)
and bits_differ, the cycles of the window whose bits differ between the two modulators: the
adaptive gain is meant to leave the bitstream unchanged while neither integrator clips.
Run by signoff after the deck as `python3 -m estam.mod_swing`; reads $SIGNOFF_DIR/mod_swing.dat.
"""
import sys

from estam import measure as m
from estam import post
from estam.mod_dc import SAMPLE_OFFSET, FIRST, LAST

COLUMNS = ["phi2", "rst", "vddp", "gsa", "gsn", "bsa", "bsn", "v2a", "v2n"]


def figures(d):
    t = d["time"]
    vth = float(d["vddp"][-1]) / 2
    edges = m.cycles_after_reset(t, d["rst"], d["phi2"], vth, LAST)[:LAST]   # cycle n: edges[n - 1]
    gsa = m.sample_at(t, d["gsa"], edges + SAMPLE_OFFSET)
    gsn = m.sample_at(t, d["gsn"], edges + SAMPLE_OFFSET)
    bsa = m.to_bits(m.sample_at(t, d["bsa"], edges + SAMPLE_OFFSET), vth)
    bsn = m.to_bits(m.sample_at(t, d["bsn"], edges + SAMPLE_OFFSET), vth)
    t0, t1 = edges[FIRST - 1], edges[LAST - 1]
    w = (t >= t0) & (t <= t1)
    pa = float(abs(d["v2a"][w]).max())
    pn = float(abs(d["v2n"][w]).max())
    if pn <= 0:
        raise m.MeasureError("the fixed-gain modulator's v2 never left zero")
    return {
        "peak_adapt_mv": 1e3 * pa,
        "peak_fixed_mv": 1e3 * pn,
        "cut_pct": 100.0 * (1 - pa / pn),
        "engages": m.count_rises(m.to_bits(gsa, vth)[FIRST - 2:LAST - 1]),
        "fixed_engages": m.count_rises(m.to_bits(gsn, vth)[FIRST - 2:LAST - 1]),
        "bits_differ": int((bsa[FIRST - 1:LAST - 1] != bsn[FIRST - 1:LAST - 1]).sum()),
    }


if __name__ == "__main__":
    sys.exit(post.run("mod_swing.dat", COLUMNS, figures))
