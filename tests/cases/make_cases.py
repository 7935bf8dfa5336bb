"""Generator of the synthetic modulator records in tests/cases/ (run: python3 tests/cases/make_cases.py).

Each record is what benches/mod_dc.sp writes with wrdata, made here from an ideal loop:
  x1 += (u - y)/2,  x2 += x1/2 - y/2,  y = sign(x2)
with v1 = (2/7) x1 and v2 = x2/3, ideal clocks, a gain state that is high on chosen cycles,
wrong decisions on chosen cycles, a supply current of known mean, and (edge.dat,
edge_neg.dat, edge_pos.dat, and edge1*.dat for the first integrator's OTA) the edge probes' DC
sweeps of an OTA with a known gain curve:
  A(vo) = A0 / (1 + (vo / vk)^4)  (vk differs on each side)
so that the 50 dB edges are known in closed form: vo = vk (A0/316.23 - 1)^(1/4).
"""
import os

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
T = 390.625e-9
A0 = 3162.3          # 70 dB at mid-swing
VK_POS, VK_NEG = 0.52, 0.45     # the second integrator's ota (edge*.dat)
VK1_POS, VK1_NEG = 0.10, 0.09   # the first's (edge1*.dat): at -0.9 FS v1's margin is the smaller
LIMIT = 10 ** (50 / 20)


def edge(vk):
    return vk * (A0 / LIMIT - 1) ** 0.25


def ideal_bits(u, n, x1=0.0, x2=0.0):
    ys, x1s, x2s = [], [], []
    for _ in range(n):
        y = 1.0 if x2 >= 0 else -1.0
        ys.append(y)
        x1s.append(x1)
        x2s.append(x2)
        x2 += 0.5 * x1 - 0.5 * y
        x1 += 0.5 * (u - y)
    return np.array(ys), np.array(x1s), np.array(x2s)


def record(path, u, fsr, vdd=1.8, ncyc=162, rst_cycles=10, gs_on=(), flips=(), i_mean=0.8e-3,
           cm_rst=0.03):
    pts = 16                                  # points a cycle
    i = np.arange(ncyc * pts)
    t = i * (T / pts)
    ph = (i % pts) / pts                      # from the index: t % T rounds across cycles
    phi2 = np.where((ph > 0.5) & (ph < 0.97), vdd, 0.0)
    # p1 rises just after each cycle's step of v1, v2: the decision sees that cycle's v2
    p1 = np.where((ph > 0.02) & (ph < 0.47), vdd, 0.0)
    t_rst = rst_cycles * T - 0.1 * T
    rst = np.where(t < t_rst, vdd, 0.0)
    ys, x1s, x2s = ideal_bits(u, ncyc - rst_cycles)
    cyc = i // pts
    k = np.clip(cyc - rst_cycles, 0, len(ys) - 1)
    yk = ys[k].copy()
    for n in flips:                           # wrong decisions on chosen cycles
        yk[cyc == rst_cycles + n - 1] *= -1
    bs = np.where(yk > 0, vdd, 0.0)
    bs[cyc < rst_cycles] = 0.0
    # cycle n after rst is the n-th phi2 edge after t_rst: that is cycle index rst_cycles + n - 1
    gs = np.zeros_like(t)
    for n in gs_on:
        gs[cyc == rst_cycles + n - 1] = vdd
    v1d = (2 / 7) * x1s[k]
    v2d = x2s[k] / 3
    isup = i_mean * (1 + 0.5 * np.sin(2 * np.pi * t / T))    # mean is i_mean over whole cycles
    vddp = np.full_like(t, vdd)
    # common modes: cm_rst above vcm at rst's fall on v1, half of it on v2, decaying with a
    # 1 us time constant after it
    decay = np.exp(-np.maximum(t - t_rst, 0.0) / 1e-6)
    vcmn = np.full_like(t, 0.8)
    cols = {"phi2": phi2, "rst": rst, "bs": bs, "gs": gs, "p1": p1, "v1d": v1d, "v2d": v2d,
            "v1c": vcmn + cm_rst * decay, "v2c": vcmn - 0.5 * cm_rst * decay, "vcmn": vcmn,
            "vddp": vddp, "isup": isup, "vinfs": np.full_like(t, u),
            "fsr": np.full_like(t, fsr * vdd)}
    write(path, "time", t, cols)
    return x2s / 3


def edge_record(path, cm_bow=0.0, vk_pos=VK_POS, vk_neg=VK_NEG):
    """The edge probe's sweeps as the deck writes them: a coarse sweep of vo from -1.1 to +1.1 V
    (path) and a 17-sample window of the fine sweep about each edge (path with _neg and _pos
    before its extension); vx = integral of dvo / A(vo), and an output common mode that bows by
    cm_bow at the ends."""
    vd = np.linspace(-18e-3, 18e-3, 361)
    vo = np.linspace(-1.1, 1.1, vd.size)
    vk = np.where(vo >= 0, vk_pos, vk_neg)
    a = A0 / (1 + (vo / vk) ** 4)
    vx = np.concatenate([[0.0], np.cumsum(np.diff(vo) / a[1:])])
    vx -= np.interp(0.0, vo, vx)
    voc = 0.8 + cm_bow * (vo / 1.1) ** 2
    cols = {"evo": vo, "evx": vx, "evoc": voc}
    coarse = slice(None, None, 30)                     # 13 samples, 183 mV apart
    write(path, "v-sweep", vd[coarse], {k: v[coarse] for k, v in cols.items()})
    root, ext = os.path.splitext(path)
    for side, e in (("neg", -edge(vk_neg)), ("pos", edge(vk_pos))):
        c = int(np.argmin(np.abs(vo - e)))
        win = slice(c - 8, c + 9)
        write(f"{root}_{side}{ext}", "v-sweep", vd[win], {k: v[win] for k, v in cols.items()})


def write(path, scale, x, cols):
    with open(path, "w") as f:
        f.write(scale + " " + " ".join(cols) + "\n")
        for i in range(x.size):
            f.write(f"{x[i]:.9e} " + " ".join(f"{c[i]:.9e}" for c in cols.values()) + "\n")


def main():
    # 0.9 FS (0.897, offset from the exact fraction as the benches' own inputs are not):
    # gain state high on cycles 105, 106 and 140: two engages, three cycles; wrong decisions
    # outside the settled window on cycles 1 (v2 held at 0, inside the 5 mV band), 3 (-8.6 mV)
    # and 144 (520 mV)
    record(os.path.join(HERE, "mod_dc_pos.dat"), 0.897, 0, gs_on=(105, 106, 140),
           flips=(1, 3, 144))
    # -0.9 FS, gain state high on the first cycle only: one engage, one cycle; no wrong decision
    record(os.path.join(HERE, "mod_dc_neg.dat"), -0.903, 1, gs_on=(1,))
    edge_record(os.path.join(HERE, "edge.dat"))
    edge_record(os.path.join(HERE, "edge_bowed.dat"), cm_bow=0.2)
    edge_record(os.path.join(HERE, "edge1.dat"), vk_pos=VK1_POS, vk_neg=VK1_NEG)


if __name__ == "__main__":
    main()
