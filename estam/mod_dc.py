"""Post-processing of the modulator bench (benches/mod_dc.sp and benches/mod_swing.sp).

Run by signoff after each run of the deck, in the project's root, as
    python3 -m estam.mod_dc [mod_dc|mod_swing]
It reads $SIGNOFF_DIR/mod_dc.dat (written by the deck with wrdata) and prints figures as
`name = number`. Any failure to measure exits non-zero with the reason: no figure is ever
printed from data it could not judge.

Columns written by the deck:
  time      the scale
  phi2      the phi2 pin of the modulator
  rst       the rst pin
  bs, gs    the bitstream and gain-state outputs (at their flip-flop loads)
  v1d, v2d  the integrators' differential outputs
  vddp, isup  the supply pin's voltage and the supply current into it
  vinfs, fsr  the row conditions, as bench node voltages
  evo, evx, ephi1  the 50 dB edge probe: output and input of its OTA, and its phi1
  ewin      high (1 V) during the probe's slow sweep, where each hold sample is a DC point
"""
import sys

from estam import measure as m
from estam import post

PERIOD = 390.625e-9          # 1 / 2.56 MHz
SAMPLE_OFFSET = PERIOD / 4   # bits and gain state are read mid-p2, where both are still
HOLD_OFFSET = 180e-9         # the edge probe is read at the end of its hold phase p1
FIRST, LAST = m.settled_window()
LIMIT_DB = 50.0

COLUMNS = ["phi2", "rst", "bs", "gs", "v1d", "v2d", "vddp", "isup", "vinfs", "fsr",
           "evo", "evx", "ephi1", "ewin"]


def figures(d):
    """All of the bench's figures from the columns of one run. Returns a dict."""
    t = d["time"]
    vdd = float(d["vddp"][-1])
    vth = vdd / 2
    edges = m.cycles_after_reset(t, d["rst"], d["phi2"], vth, LAST)[:LAST]   # cycle n: edges[n - 1]
    bs = m.sample_at(t, d["bs"], edges + SAMPLE_OFFSET)
    gs = m.sample_at(t, d["gs"], edges + SAMPLE_OFFSET)
    bits = m.to_bits(bs, vth)
    gsb = m.to_bits(gs, vth)
    win = slice(FIRST - 1, LAST - 1)
    decoded = m.decode(bits[win], half=(LAST - FIRST) // 2)
    vin = float(d["vinfs"][-1])
    t0, t1 = edges[FIRST - 1], edges[LAST - 1]
    inwin = (t >= t0) & (t <= t1)
    out = {
        "decoded_fs": decoded,
        "vin_fs": vin,
        "err_pct": 100.0 * abs(decoded - vin),
        "engages": m.count_rises(gsb[FIRST - 2:LAST - 1]),
        "gs_cycles": int((gsb[: LAST - 1] > 0).sum()),
        "v1_peak_mv": 1e3 * float(abs(d["v1d"][inwin]).max()),
        "v2_peak_mv": 1e3 * float(abs(d["v2d"][inwin]).max()),
        "power_mw": 1e3 * m.mean_power(t, d["vddp"], d["isup"], t0, t1),
    }
    # the 50 dB edge of the OTA, from the probe in the same deck, and each integrator's margin
    pe, vo = m.cycle_samples(t, d["ephi1"], d["evo"], 0.0, vth, HOLD_OFFSET)
    vx = m.sample_at(t, d["evx"], pe + HOLD_OFFSET)
    sweep = m.sample_at(t, d["ewin"], pe + HOLD_OFFSET) > 0.5
    vo, vx = vo[sweep], vx[sweep]
    eneg, epos = m.gain_edges(vo, vx, LIMIT_DB)
    out["edge_neg_mv"] = 1e3 * eneg
    out["edge_pos_mv"] = 1e3 * epos
    margins = {
        "v1": m.swing_margin(eneg, epos, d["v1d"][inwin]),
        "v2": m.swing_margin(eneg, epos, d["v2d"][inwin]),
    }
    _, worst = m.worst(margins, "min")
    out["swing_margin_mv"] = 1e3 * worst
    return out


if __name__ == "__main__":
    sys.exit(post.run("mod_dc.dat", COLUMNS, figures))
