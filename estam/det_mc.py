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


# the window's ramps in benches/det_mc.sp (and benches/model_det.sp): (start, end, near rises,
# side, level) with v2 in V; near is read on a 10 ns grid
RAMPS = ((2e-6, 62e-6, True, +1, "vh_pos_mv"), (65e-6, 125e-6, False, +1, "vl_pos_mv"),
         (128e-6, 188e-6, True, -1, "vh_neg_mv"), (191e-6, 251e-6, False, -1, "vl_neg_mv"))
# near's state between the ramps: (time, high)
RESTS = ((1.9e-6, False), (64.9e-6, True), (127.9e-6, False), (190.9e-6, True), (252.9e-6, False))
SUPPLY_AT = 1e-6


def window_levels(d):
    """The window's engage and release levels (mV of v2, magnitudes) from a record of det_mc's
    ramps (columns near, v2d, vddw), read as the deck reads them: near in its state between the
    ramps, one clean crossing of half the supply in each ramp, v2 interpolated there."""
    t = np.asarray(d["time"], float)
    near = np.asarray(d["near"], float)
    v2d = np.asarray(d["v2d"], float)
    vdd = float(m.sample_at(t, d["vddw"], [SUPPLY_AT])[0])
    if not vdd > 1.0:
        raise m.MeasureError(f"window: supply {vdd:.3f} V at {1e6 * SUPPLY_AT:g} us")
    th = vdd / 2
    for at, high in RESTS:
        if (float(m.sample_at(t, near, [at])[0]) > th) != high:
            raise m.MeasureError(f"window: near is {'low' if high else 'high'} at {1e6 * at:g} us "
                                 f"between the ramps")
    out = {}
    for t0, t1, rises, side, name in RAMPS:
        w = (t >= t0 - 1e-12) & (t <= t1 + 1e-12)
        tw, nw, vw = t[w], near[w], v2d[w]
        if tw.size < 2:
            raise m.MeasureError(f"window: no record of the ramp {1e6 * t0:g}-{1e6 * t1:g} us")
        q = nw > th
        flips = np.nonzero(q[1:] != q[:-1])[0]
        if flips.size != 1 or q[0] == rises:
            raise m.MeasureError(f"window: no single clean crossing of near in the ramp "
                                 f"{1e6 * t0:g}-{1e6 * t1:g} us ({name})")
        i = flips[0] + 1
        f = (th - nw[i - 1]) / (nw[i] - nw[i - 1])
        v = vw[i - 1] + f * (vw[i] - vw[i - 1])
        if side * v <= 0:
            raise m.MeasureError(f"window: {name} crossed at v2 = {1e3 * v:.1f} mV, not of sign {side:+d}")
        out[name] = 1e3 * abs(v)
    return out


def main(argv):
    if argv:
        print(f"error: no arguments expected, got {' '.join(argv)}", file=sys.stderr)
        return 2
    return post.run(DATA, COLUMNS, figures)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
