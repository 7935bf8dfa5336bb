"""Figures of benches/mod_dc.sp (and the cycle timing that benches/mod_swing.sp shares).

Run by signoff after the deck as `python3 -m estam.mod_dc`; reads mod_dc.dat, edge.dat,
edge_neg.dat and edge_pos.dat in $SIGNOFF_DIR and prints `name = number` lines, or exits non-zero
with the reason.
"""
import sys

import numpy as np

from estam import measure as m
from estam import post

PERIOD = 390.625e-9          # 1 / 2.56 MHz
SAMPLE_OFFSET = PERIOD / 4   # bits and gain state are read mid-p2, where both are still
DECISION_LEVEL = 0.25        # of vdd, on p1's rise: the comparator's clock before it decides
FIRST, LAST = m.settled_window()
RUN_CYCLES = 150             # the deck runs this many cycles after rst falls
GROSS_BAND = 0.05            # V of v2: a decision against this much is a gross error
LIMIT_DB = 50.0

COLUMNS = ["phi2", "rst", "bs", "gs", "p1", "v1d", "v2d", "v1c", "v2c", "vcmn", "vddp", "isup",
           "vinfs", "fsr"]
EDGE_COLUMNS = ["evo", "evx", "evoc"]
EDGE_FILES = ["edge.dat", "edge_neg.dat", "edge_pos.dat"]   # coarse sweep, windows: ota of int2
EDGE1_FILES = ["edge1.dat", "edge1_neg.dat", "edge1_pos.dat"]   # ota1 of int1


def figures(d, e, e_neg, e_pos, f, f_neg, f_pos):
    """All of the bench's figures from the transient's columns d and the edge probes' DC
    sweeps, each a coarse sweep and a window about each edge: e, e_neg, e_pos of the second
    integrator's OTA, f, f_neg, f_pos of the first's. Returns a dict."""
    t = d["time"]
    vdd = float(d["vddp"][-1])
    vth = vdd / 2
    fall, edges = m.cycles_after_reset(t, d["rst"], d["phi2"], vth, RUN_CYCLES)
    edges = edges[:RUN_CYCLES]                       # cycle n starts at edges[n - 1]
    bits = m.to_bits(m.sample_at(t, d["bs"], edges + SAMPLE_OFFSET), vth)
    gsb = m.to_bits(m.sample_at(t, d["gs"], edges + SAMPLE_OFFSET), vth)
    decoded = m.decode(bits[FIRST - 1:LAST - 1], half=(LAST - FIRST) // 2)
    vin = float(d["vinfs"][-1])
    t0, t1 = edges[FIRST - 1], edges[LAST - 1]
    run = t >= fall                                   # every cycle from rst falling
    # the decision of cycle n: p1's last rise before cycle n's p2
    p1_rises = m.crossings(t, d["p1"], DECISION_LEVEL * vdd, +1)
    held = m.sample_at(t, d["v2d"], m.last_before(p1_rises[p1_rises > fall], edges))
    # common mode at rst's fall against its mean over the settled window: has the cmfb settled
    settled = (t >= t0) & (t <= t1)
    cm_step = {k: abs(float(m.sample_at(t, d[k] - d["vcmn"], [fall])[0])
                      - float(np.mean(d[k][settled] - d["vcmn"][settled]))) for k in ("v1c", "v2c")}
    eneg, epos = m.window_edges(*[(x["evo"], x["evx"], x["evoc"]) for x in (e, e_neg, e_pos)],
                                LIMIT_DB)
    e1neg, e1pos = m.window_edges(*[(x["evo"], x["evx"], x["evoc"]) for x in (f, f_neg, f_pos)],
                                  LIMIT_DB)
    margins = {
        "v1": m.swing_margin(e1neg, e1pos, d["v1d"][run]),
        "v2": m.swing_margin(eneg, epos, d["v2d"][run]),
    }
    return {
        "decoded_fs": decoded,
        "vin_fs": vin,
        "err_pct": 100.0 * abs(decoded - vin),
        "engages": m.count_rises(np.concatenate([[-1], gsb])),
        "gs_cycles": int((gsb > 0).sum()),
        "decision_errors": m.decision_errors(held, bits),
        "gross_errors": m.decision_errors(held, bits, band=GROSS_BAND),
        "v1_peak_mv": 1e3 * float(abs(d["v1d"][run]).max()),
        "v2_peak_mv": 1e3 * float(abs(d["v2d"][run]).max()),
        "cm_step_mv": 1e3 * m.worst(cm_step, "max")[1],
        "power_mw": 1e3 * m.mean_power(t, d["vddp"], d["isup"], t0, t1),
        "edge_neg_mv": 1e3 * eneg,
        "edge_pos_mv": 1e3 * epos,
        "edge1_neg_mv": 1e3 * e1neg,
        "edge1_pos_mv": 1e3 * e1pos,
        "swing_margin_mv": 1e3 * m.worst(margins, "min")[1],
    }


if __name__ == "__main__":
    more = [(f, EDGE_COLUMNS) for f in EDGE_FILES + EDGE1_FILES]
    sys.exit(post.run("mod_dc.dat", COLUMNS, figures, more=more))
