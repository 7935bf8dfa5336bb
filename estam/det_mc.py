"""Post-processing of the window detector's mismatch bench (benches/det_mc.sp).

Run by signoff after each run of the deck, in the project's root, as
    python3 -m estam.det_mc
It reads $SIGNOFF_DIR/det_mc.dat (written by the deck with wrdata) and prints
    edge_neg_mv     |negative 50 dB clipping edge| of the second integrator's OTA, mV of v2
    edge_pos_mv     positive 50 dB clipping edge, mV of v2
    clip_margin_mv  the smaller over the two sides of (|edge on that side| - engage level on
                    that side): how far the window engages inside the OTA's clipping edge
Any failure to measure exits non-zero with the reason on stderr: no figure is ever printed
from data it could not judge.

Columns written by the deck (one row per point of the DC sweep):
  v-sweep        the swept differential source (the scale)
  vo, vx         the OTA's differential output and input, V
  voc            the OTA's output common mode, V (the CMFB control is held during the sweep)
  vhpos, vhneg   the window's engage levels on the positive and negative side (magnitudes,
                 mV of v2), measured in the same sample by the deck; the same on every row
"""
import sys

import numpy as np

from estam import measure as m
from estam import post

DATA = "det_mc.dat"
COLUMNS = ["vo", "vx", "voc", "vhpos", "vhneg"]
LIMIT_DB = 50.0
# The CMFB control is held at its settled value during the sweep, so the output common mode is
# free to move; beyond this drift inside the edges the hold no longer stands for the clocked CMFB.
CM_DRIFT_MAX = 0.05


def engage_level(col, name):
    """The engage level of one side from its column: one positive value on every row."""
    v = np.asarray(col, float)
    if not np.all(v == v[0]):
        raise m.MeasureError(f"{name}: the engage level differs between rows")
    if not v[0] > 0:
        raise m.MeasureError(f"{name}: engage level {v[0]} mV is not positive")
    return float(v[0])


def figures(d):
    """The bench's figures from the columns of one run. Returns a dict (mV)."""
    vh_pos = engage_level(d["vhpos"], "vhpos")
    vh_neg = engage_level(d["vhneg"], "vhneg")
    edge_neg, edge_pos = m.sweep_edges(d["vo"], d["vx"], d["voc"], LIMIT_DB, CM_DRIFT_MAX)
    margins = {
        "pos": 1e3 * edge_pos - vh_pos,
        "neg": 1e3 * abs(edge_neg) - vh_neg,
    }
    _, worst = m.worst(margins, "min")
    return {
        "edge_neg_mv": 1e3 * abs(edge_neg),
        "edge_pos_mv": 1e3 * edge_pos,
        "clip_margin_mv": worst,
    }


def main(argv):
    if argv:
        print(f"error: no arguments expected, got {' '.join(argv)}", file=sys.stderr)
        return 2
    return post.run(DATA, COLUMNS, figures)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
