"""Plot of one modulator run (benches/mod_dc.sp): the integrators' outputs, the gain state and the
bitstream from rst falling, the settled window shaded. Writes a small PNG for the README.

    python3 tools/plot_mod_dc.py RUN_DIR OUT.png "caption naming the run"
"""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt    # noqa: E402
import numpy as np                 # noqa: E402

sys.path.insert(0, ".")
from estam import measure as m     # noqa: E402
from estam import mod_dc           # noqa: E402


def main(run_dir, out, caption):
    d = m.read_wrdata(os.path.join(run_dir, "mod_dc.dat"), mod_dc.COLUMNS)
    e = [m.read_wrdata(os.path.join(run_dir, n), mod_dc.EDGE_COLUMNS)
         for n in mod_dc.EDGE_FILES + mod_dc.EDGE1_FILES]
    f = mod_dc.figures(d, *e)
    t = d["time"]
    vth = d["vddp"][-1] / 2
    _, edges = m.cycles_after_reset(t, d["rst"], d["phi2"], vth, mod_dc.RUN_CYCLES)
    t0, t1 = edges[0], edges[mod_dc.RUN_CYCLES - 1]
    w = (t >= t0) & (t <= t1)
    cyc = lambda x: (x - edges[0]) / mod_dc.PERIOD + 1     # cycle number after rst fell
    fig, ax = plt.subplots(3, 1, figsize=(8, 5.2), sharex=True,
                           gridspec_kw={"height_ratios": [3, 1, 1]})
    ax[0].plot(cyc(t[w]), d["v1d"][w], lw=0.6, label="v1 (first integrator)")
    ax[0].plot(cyc(t[w]), d["v2d"][w], lw=0.6, label="v2 (second integrator)")
    for y, s in ((0.42, "VH"), (-0.42, "-VH"), (0.10, "VL"), (-0.10, "-VL")):
        ax[0].axhline(y, color="grey", lw=0.5, ls=":")
        ax[0].text(cyc(t1), y, " " + s, va="center", fontsize=7, color="grey")
    for e in (f["edge_pos_mv"], f["edge_neg_mv"]):
        ax[0].axhline(e / 1e3, color="red", lw=0.6, ls="--")
    for e in (f["edge1_pos_mv"], f["edge1_neg_mv"]):
        ax[0].axhline(e / 1e3, color="C0", lw=0.6, ls="--")
    ax[0].set_ylabel("differential (V)")
    ax[0].legend(loc="lower left", fontsize=7, ncol=2)
    ax[0].set_title(f"{caption}\ninput {f['vin_fs']:+.2f} FS, decoded {f['decoded_fs']:+.4f} FS, "
                    f"{f['engages']} engages, swing margin {f['swing_margin_mv']:.0f} mV "
                    "(50 dB edges: blue, the first OTA; red, the second)", fontsize=8)
    ax[1].plot(cyc(t[w]), d["gs"][w], lw=0.6, color="C2")
    ax[1].set_ylabel("gs (V)")
    ax[2].plot(cyc(t[w]), d["bs"][w], lw=0.4, color="C3")
    ax[2].set_ylabel("bs (V)")
    ax[2].set_xlabel(f"cycle after rst fell (settled window {mod_dc.FIRST}-{mod_dc.LAST} shaded)")
    for a in ax:
        a.axvspan(mod_dc.FIRST, mod_dc.LAST, color="0.9", zorder=0)
    fig.tight_layout()
    fig.savefig(out, dpi=80)


if __name__ == "__main__":
    main(*sys.argv[1:4])
