"""The model's parameters of the capacitors and both OTAs, from block simulations at the corner.

estam.model_bench calls measure(run_dir, header, netlist); run as a command bench while designing,
    python3 -m estam.model_ota
prints a few figures and writes the parameters to $SIGNOFF_DIR/model_ota.json.
"""
import json
import math
import re
import sys
import time
from pathlib import Path

import numpy as np

from estam import int1_noise
from estam import int2_ac, ngrun
from estam.ngrun import BenchError
from estam import measure as m

ROOT = Path(__file__).resolve().parents[1]
INT1 = Path("cells/int1.spice")
INT1_AC = Path("benches/int1_ac.sp")
GAIN = Path("benches/model_gain.sp")
SLEW = Path("benches/model_slew.sp")
MIM = "sky130_fd_pr__cap_mim_m3_1"
# capacitor groups by the nets of their units, (side p, side n)
INT1_CAPS = {"cs1a": (("sp_n", "ap"), ("sn_n", "an")),
             "cs1b": (("sp_nb", "a2p"), ("sn_nb", "a2n")),
             "cd1": (("sp_n", "dp"), ("sn_n", "dn")),
             "cf1": (("sp", "v1p"), ("sn", "v1n"))}
INT2_CAPS = {"cs2": (("sp_n", "ap"), ("sn_n", "an")),
             "cd2": (("sp_n", "dp"), ("sn_n", "dn")),
             "cf2": (("sp", "v2p"), ("sn", "v2n")),
             "cx": (("cxsp", "cxop"), ("cxsn", "cxon"))}
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
END_GAIN_DB = 20.0
SPAN_V = 0.9
# slew: input steps (differential), each held 60 ns: about the largest the switches pass within
# the rails, so the summing nodes jump past the input pair's linear range (0.26 V and 0.41 V at
# tt); a step 0.7 times as large changes at least 0.85 times as fast when it slews (a linear one: 0.7)
STEP1_V = 1.5                   # cs1 0.5 pF of cf1 1.75: 0.43 V at v1
STEP2_V = 1.4                   # cs2 0.35 pF of cf2 0.6: 0.82 V at v2
SMALL = 0.7                     # a step 0.7 times as large slews as fast
STEP_T = (20e-9, 80e-9, 140e-9, 200e-9)
STOP_T = 260e-9
EDGE_T = 0.1e-9
TSTEP = 50e-12
WINDOW_T = 0.5e-9
SLEW_AGREE = 0.85


# capacitors

def mim_units(text, cell):
    """{frozenset of the two nets: [(w, l, count)]} of the MIM units in subcircuit `cell` of a
    netlist, flattened to the kit's devices, and the set of its nets."""
    subckts, _ = int2_ac.parse(text)
    if cell not in subckts:
        raise BenchError(f"the netlist holds no subcircuit {cell}")
    elements = int2_ac.flatten(subckts, cell)
    units, nets = {}, set()
    for name, nodes, model, params in elements:
        nets.update(nodes)
        if model != MIM:
            continue
        if len(nodes) != 2:
            raise BenchError(f"{cell}: mim {name} has {len(nodes)} nodes")
        p = {}
        for word in params:
            key, eq, value = word.partition("=")
            if not eq:
                raise BenchError(f"{cell}: cannot read parameter {word!r} of {name}")
            try:
                p[key.lower()] = float(value)
            except ValueError as e:
                raise BenchError(f"{cell}: parameter {word!r} of {name} is not a number") from e
        if "w" not in p or "l" not in p:
            raise BenchError(f"{cell}: mim {name} has no w or l")
        count = p.get("m", 1.0) * p.get("mult", 1.0)
        if count < 1 or count != int(count):
            raise BenchError(f"{cell}: mim {name} has a multiplier of {count:g}")
        units.setdefault(frozenset(nodes), []).append((p["w"], p["l"], int(count)))
    return units, nets


def cap_groups(text, cell, groups):
    """{group: {(w, l): units}} of one side, both sides required equal. Fails on a net that is not
    in the netlist, a group without units, or sides that differ."""
    units, nets = mim_units(text, cell)
    out = {}
    for group, sides in groups.items():
        counted = []
        for a, b in sides:
            for net in (a, b):
                if net not in nets:
                    raise BenchError(f"{cell}: net {net} is not in the netlist (group {group}): under a "
                                     f"layout fault only nets labelled in the top cell keep their names")
            tally = {}
            for w, l, n in units.get(frozenset((a, b)), []):
                tally[(w, l)] = tally.get((w, l), 0) + n
            if not tally:
                raise BenchError(f"{cell}: no mim unit between {a} and {b} (group {group})")
            counted.append(tally)
        if counted[0] != counted[1]:
            raise BenchError(f"{cell}: group {group} differs between its sides: "
                             f"{describe(counted[0])} against {describe(counted[1])}")
        out[group] = counted[0]
    return out


def describe(tally):
    return " + ".join(f"{n} x {w:g}x{l:g}" for (w, l), n in sorted(tally.items()))


def group_pf(tally, unit_pf):
    """The value of one side's group from the units' values at the corner."""
    try:
        return sum(n * unit_pf[size] for size, n in tally.items())
    except KeyError as e:
        raise BenchError(f"no simulated value for a mim of {e.args[0][0]:g} x {e.args[0][1]:g} um") from e


def caps_pf(int1, int2, unit_pf, c_sum):
    """caps_pf of the parameter set from the groups, the units' values and each summing node's
    capacitance c_sum = (int1's, int2's), in pF."""
    g1 = {k: group_pf(v, unit_pf) for k, v in int1.items()}
    g2 = {k: group_pf(v, unit_pf) for k, v in int2.items()}
    out = {"cs1_fsr0": g1["cs1a"] + g1["cs1b"], "cs1_fsr1": g1["cs1a"], "cd1": g1["cd1"],
           "cf1": g1["cf1"], "cs2": g2["cs2"], "cd2": g2["cd2"], "cf2": g2["cf2"], "cx": g2["cx"]}
    # cp: a summing node's capacitance with its outputs and far plates at ac ground (ac run,
    # fsr 0, cx out, integration phase) less the mims on it, so wiring, switch junctions and
    # the input pair's gates at their operating point
    out["cp1"] = c_sum[0] - out["cs1_fsr0"] - out["cd1"] - out["cf1"]
    out["cp2"] = c_sum[1] - out["cs2"] - out["cd2"] - out["cf2"]
    for k, c in (("cp1", c_sum[0]), ("cp2", c_sum[1])):
        if not (math.isfinite(out[k]) and 0 <= out[k] < 10):
            raise BenchError(f"{k} = {out[k]:.4g} pF: the summing node's capacitance {c:.4g} pF "
                             f"does not hold its mims")
    return out


# static transfer

def transfer(vo, vsum):
    """The static transfer as (vo rising, vsum), cut one point past where the incremental gain
    falls below 20 dB on each side of mid-swing. Fails on a gain of the wrong sign at mid-swing,
    a vo that is not monotonic within the cut, or a table that covers neither +-0.9 V nor 20 dB."""
    vo = np.asarray(vo, float)
    vs = np.asarray(vsum, float)
    if vo.shape != vs.shape or vo.size < 5:
        raise m.MeasureError("transfer: vo and vsum must be equal-length arrays of 5 or more")
    if not (np.all(np.isfinite(vo)) and np.all(np.isfinite(vs))):
        raise m.MeasureError("transfer: non-finite values")
    order = np.argsort(vo, kind="stable")
    vo, vs = vo[order], vs[order]
    dvo, dvs = np.diff(vo), np.diff(vs)
    if np.any(dvo <= 0):
        k = int(np.flatnonzero(dvo <= 0)[0])
        raise m.MeasureError(f"transfer: two points at vo = {vo[k]:.6g} V")
    mid = int(np.argmin(np.abs(vo[:-1] + vo[1:])))
    if dvs[mid] >= 0:
        raise m.MeasureError(f"transfer: vsum rises with vo at mid-swing ({dvs[mid]:.3g} V for "
                             f"{dvo[mid]:.3g} V): the summing nodes are swapped")
    gain = np.full(dvo.size, np.inf)
    falls = dvs < 0
    gain[falls] = dvo[falls] / -dvs[falls]
    low = 20 * np.log10(gain) < END_GAIN_DB
    lo = mid
    while lo > 0 and not low[lo]:
        lo -= 1
    hi = mid
    while hi < dvo.size - 1 and not low[hi]:
        hi += 1
    vo, vs = vo[lo:hi + 2], vs[lo:hi + 2]
    if np.any(np.diff(vs) > 0.01 * np.diff(vo)):
        k = int(np.flatnonzero(np.diff(vs) > 0.01 * np.diff(vo))[0])
        raise m.MeasureError(f"transfer: vsum rises with vo between {vo[k]:.4g} and {vo[k + 1]:.4g} V")
    for end, at, ok in (("low", vo[0], low[lo]), ("high", vo[-1], low[hi])):
        if abs(at) < SPAN_V and not ok:
            raise m.MeasureError(f"transfer: the {end} end stops at {at:.3g} V with the gain above "
                                 f"{END_GAIN_DB:g} dB: sweep further")
    return vo, vs


def mid_gain_db(vo, vsum):
    """Incremental gain at mid-swing, dB."""
    k = int(np.argmin(np.abs(vo[:-1] + vo[1:])))
    return 20 * math.log10((vo[k + 1] - vo[k]) / (vsum[k] - vsum[k + 1]))


def read_sweep(run_dir, ota):
    """(vo, vsum, output common mode) of one OTA from its three dc sweeps, each drive once."""
    parts = [m.read_wrdata(Path(run_dir, f"{ota}_{p}.dat"), ["vo", "vs", "voc"]) for p in ("lo", "mid", "hi")]
    scale = [next(iter(p)) for p in parts]
    vd = np.concatenate([p[k] for p, k in zip(parts, scale)])
    cols = [np.concatenate([p[n] for p in parts]) for n in ("vo", "vs", "voc")]
    order = np.argsort(vd, kind="stable")
    vd = vd[order]
    keep = np.concatenate([[True], np.diff(vd) > 1e-9])
    return tuple(c[order][keep] for c in cols)


# slew

def pwl(v0, steps, times=STEP_T, edge=EDGE_T, stop=STOP_T):
    """A pwl list that starts at v0 and moves to v0 + steps[k] at times[k] within `edge`."""
    pts, level = [(0.0, v0)], v0
    for t, s in zip(times, steps):
        pts += [(t, level), (t + edge, v0 + s)]
        level = v0 + s
    pts.append((stop, level))
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in pts)


def edge_rates(t, v, times, window=WINDOW_T):
    """For each step at times[k] (up to the next step or the record's end): (direction, output
    step, fastest change over `window` in that direction, V/s)."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.shape != v.shape or t.size < 10 or np.any(np.diff(t) <= 0):
        raise m.MeasureError("slew: the record is not a rising time scale with its values")
    if not np.all(np.isfinite(v)):
        raise m.MeasureError("slew: non-finite values")
    ends = list(times[1:]) + [t[-1]]
    if times[0] - window < t[0] or ends[-1] > t[-1] or any(b - a < 4 * window for a, b in zip(times, ends)):
        raise m.MeasureError("slew: a step lies outside the record or too close to the next")
    out = []
    for a, b in zip(times, ends):
        before = float(np.interp(a - window / 10, t, v))
        after = float(np.interp(b - window / 10, t, v))
        d = 1.0 if after >= before else -1.0
        grid = np.arange(a, b - window, window / 20)
        rate = d * (np.interp(grid + window, t, v) - np.interp(grid, t, v)) / window
        out.append((d, after - before, float(rate.max())))
    return out


def slew_rate(t, v, times=STEP_T, small=SMALL):
    """Differential slew rate in V/us from steps (+s, back, +small s, back): the lower of the
    full steps' rates. Returns (rate, the steps' (sign, size, rate), slewing): slewing is false
    when a step 0.7 times as large changes more than 15% slower in either direction (its rate
    scales with it), and the rate is then only a lower bound of the slew rate."""
    r = edge_rates(t, v, times)
    if len(r) != 4:
        raise m.MeasureError(f"slew: {len(r)} steps, expected 4")
    if not (r[0][0] == r[2][0] == -r[1][0] == -r[3][0]):
        raise m.MeasureError("slew: the steps do not go out and back")
    slewing = True
    for big, sub in ((r[0], r[2]), (r[1], r[3])):
        if not (0.85 * small < sub[1] / big[1] < 1.15 * small):
            raise m.MeasureError(f"slew: output steps of {big[1]:.3g} and {sub[1]:.3g} V, expected a "
                                 f"ratio of {small:g}")
        if big[2] <= 0:
            raise m.MeasureError(f"slew: the step of {big[1]:.3g} V does not move the output")
        slewing = slewing and sub[2] / big[2] >= SLEW_AGREE
    return min(r[0][2], r[1][2]) / 1e6, r, slewing


# runs

def printed(log, names):
    """The last value printed as 'name = number' for each of names."""
    found = {}
    for line in log.splitlines():
        hit = FIGURE.match(line)
        if hit and hit.group(1).lower() in names:
            try:
                found[hit.group(1).lower()] = float(hit.group(2))
            except ValueError as e:
                raise BenchError(f"{hit.group(1)} = {hit.group(2)!r} is not a number") from e
    missing = [n for n in names if n not in found]
    if missing:
        raise BenchError(f"the log prints no {', '.join(missing)}")
    bad = [n for n in names if not math.isfinite(found[n]) or found[n] <= 0]
    if bad:
        raise BenchError(f"{bad[0]} = {found[bad[0]]} is not a positive number")
    return found


def int1_deck(template, header, netlist, fsr):
    """A runnable copy of the int1_ac deck: its title, the header, the condition, the netlist."""
    lines = template.splitlines()
    if not lines or not lines[0].strip() or lines[0].lstrip().startswith("."):
        raise BenchError(f"{INT1_AC} has no title line")
    if any(re.match(r"\s*\.(options?|spiceinit)\b.*\bklu\b", ln, re.I) for ln in lines):
        raise BenchError(f"{INT1_AC} selects klu, which breaks .noise")
    return "\n".join([lines[0], f'.include "{header}"', f".param fsr={fsr}", f'.include "{netlist}"',
                      *lines[1:]]) + "\n"


def say(text):
    print(text, file=sys.stderr)


def run_int1(folder, header, netlist, fsr):
    folder.mkdir(parents=True, exist_ok=True)
    if re.search(r"^\s*\.options?\b.*\bklu\b", Path(header).read_text(), re.I | re.M):
        raise BenchError(f"the header {header} selects klu, which breaks .noise")
    for old in ("noise.raw", "noise_caps.txt"):
        Path(folder, old).unlink(missing_ok=True)
    Path(folder, "int1_ac.sp").write_text(int1_deck((ROOT / INT1_AC).read_text(), header, netlist, fsr))
    log, sec = ngrun.run(folder, "int1_ac.sp")
    fig = printed(log, ("ugbw_mhz", "ugbw_p1_mhz"))
    names, data = m.read_raw_ascii(str(folder / "noise.raw"))
    f, psd = int1_noise.ota_spectrum(names, data)
    poly = int1_noise.poly_noise(names, data)
    if f[0] > 1.0 * (1 + 1e-9) or f[-1] < max(1e9 * (1 - 1e-9), 10e6 * fig["ugbw_mhz"]):
        raise BenchError(f"int1_ac fsr {fsr}: noise spans {f[0]:g}-{f[-1]:g} Hz, need 1 Hz to 1 GHz "
                         f"and ten times the loop crossing ({fig['ugbw_mhz']:.4g} MHz)")
    say(f"info: int1_ac fsr {fsr}: {sec:.1f} s; loop crossing {fig['ugbw_mhz']:.4g} MHz (p2), "
        f"{fig['ugbw_p1_mhz']:.4g} MHz (p1); ota noise at the summing nodes {psd[0]:.3g} V^2/Hz at "
        f"{f[0]:g} Hz, {psd[-1]:.3g} V^2/Hz at {f[-1]:g} Hz; bias poly noise " +
        ", ".join(f"{n.split('.')[-1]} {v:.3g} V/rtHz" for n, v in poly.items()))
    return fig, f, psd


def measure(run_dir, header, netlist):
    """caps_pf, ota1, ota2, noise_fsr0 and noise_fsr1 of the parameter set at the header's corner."""
    run_dir = Path(run_dir, "model_ota")
    run_dir.mkdir(parents=True, exist_ok=True)
    header, netlist = str(Path(header).resolve()), str(Path(netlist).resolve())
    lv = ngrun.header_levels(header)
    start = time.monotonic()
    try:
        net_text = Path(netlist).read_text()
    except OSError as e:
        raise BenchError(f"cannot read the netlist {netlist}: {e}") from e
    g1 = cap_groups((ROOT / INT1).read_text(), "int1", INT1_CAPS)
    g2 = cap_groups(net_text, "int2", INT2_CAPS)
    say("info: int1 units a side: " + "; ".join(f"{k} {describe(v)}" for k, v in g1.items()))
    say("info: int2 units a side: " + "; ".join(f"{k} {describe(v)}" for k, v in g2.items()))

    # first integrator: crossings and noise at both ranges
    fig1, noise = {}, {}
    for fsr in (0, 1):
        fig1[fsr], f, psd = run_int1(run_dir / f"int1_fsr{fsr}", header, netlist, fsr)
        noise[fsr] = {"f_hz": f.tolist(), "psd_v2_per_hz": psd.tolist()}

    # second integrator: crossings at lowgain 0, 1, 2
    fc2 = {}
    for lg in (0, 1, 2):
        folder = run_dir / f"int2_lg{lg}"
        folder.mkdir(exist_ok=True)
        t0 = time.monotonic()
        try:
            fig = int2_ac.measure(folder, header, netlist, lv["vdd"], lv["vcm"], lv["vrefp"], lv["vrefn"],
                                  lg, root=ROOT)
        except BenchError as e:
            raise BenchError(f"int2_ac lowgain {lg}: {e}") from e
        fc2[lg] = fig["ugbw_mhz"]
        say(f"info: int2_ac lowgain {lg}: {time.monotonic() - t0:.1f} s; loop crossing {fc2[lg]:.4g} MHz (p2), "
            f"{fig['ugbw_p1_mhz']:.4g} MHz (p1)")

    # static transfer, summing nodes' capacitance, mim units
    brk, moved = int2_ac.broken_netlist(net_text, int2_ac.fixture_cells(ROOT))
    sizes = sorted({s for g in (g1, g2) for tally in g.values() for s in tally})
    common = {"header": header, "int1": ROOT / INT1, **lv}
    folder = run_dir / "gain"
    folder.mkdir(exist_ok=True)
    Path(folder, "int2_brk.spice").write_text(brk)
    fields = {**common, "cells": folder / "int2_brk.spice",
              "units": "\n".join(f"xu{k} u{k} 0 {MIM} w={w:g} l={l:g}\nvu{k} u{k} 0 dc 0 ac 1"
                                 for k, (w, l) in enumerate(sizes)),
              "unit_lets": "\n".join(f"let cu{k} = -imag(i(vu{k}))/w" for k in range(len(sizes))),
              "unit_vecs": " ".join(f"cu{k}" for k in range(len(sizes)))}
    Path(folder, "model_gain.sp").write_text(int2_ac.deck((ROOT / GAIN).read_text(), fields))
    for old in folder.glob("*.dat"):
        old.unlink()
    log, sec = ngrun.run(folder, "model_gain.sp")
    say(f"info: model_gain: {sec:.1f} s; " + "; ".join(ln[6:] for ln in log.splitlines() if ln.startswith("info:")))
    names = ["ca", "cb"] + [f"cu{k}" for k in range(len(sizes))]
    c = m.read_wrdata(folder / "caps.dat", names)
    vals = {n: c[n] * 1e12 for n in names}
    for n, v in vals.items():
        if v.size != 3 or not (np.all(v > 0) and abs(v[-1] / v[0] - 1) < 0.02):
            raise BenchError(f"{n}: {v} pF at 0.5, 0.75 and 1 MHz is not one capacitance")
    unit_pf = {s: float(vals[f"cu{k}"][-1]) for k, s in enumerate(sizes)}
    caps = caps_pf(g1, g2, unit_pf, (float(vals["ca"][-1]), float(vals["cb"][-1])))
    say("info: mim units " + ", ".join(f"{w:g} x {l:g} um {v:.5g} pF" for (w, l), v in unit_pf.items()) +
        f"; summing nodes {vals['ca'][-1]:.4g} pF (int1), {vals['cb'][-1]:.4g} pF (int2)")
    tables = {}
    for ota in ("a", "b"):
        vo, vs, voc = read_sweep(folder, ota)
        vo_t, vs_t = transfer(vo, vs)
        tables[ota] = (vo_t, vs_t)
        say(f"info: ota{1 if ota == 'a' else 2} transfer: {vo_t.size} points, vo {vo_t[0]:.3f} to "
            f"{vo_t[-1]:.3f} V, vsum {vs_t[0] * 1e3:.3f} to {vs_t[-1] * 1e3:.3f} mV, mid-swing gain "
            f"{mid_gain_db(vo_t, vs_t):.1f} dB, output cm {voc.min():.3f} to {voc.max():.3f} V")

    # slew
    folder = run_dir / "slew"
    folder.mkdir(exist_ok=True)
    Path(folder, "int2_brk.spice").write_text(brk)
    steps = lambda s: (s, 0.0, SMALL * s, 0.0)
    fields = {**common, "cells": folder / "int2_brk.spice", "tstep": f"{TSTEP:g}", "tstop": f"{STOP_T:g}",
              "pwl_ap": pwl(lv["vcm"], [x / 2 for x in steps(STEP1_V)]),
              "pwl_an": pwl(lv["vcm"], [-x / 2 for x in steps(STEP1_V)]),
              "pwl_bp": pwl(lv["vcm"], [x / 2 for x in steps(STEP2_V)]),
              "pwl_bn": pwl(lv["vcm"], [-x / 2 for x in steps(STEP2_V)])}
    Path(folder, "model_slew.sp").write_text(int2_ac.deck((ROOT / SLEW).read_text(), fields))
    Path(folder, "slew.dat").unlink(missing_ok=True)
    log, sec = ngrun.run(folder, "model_slew.sp")
    say(f"info: model_slew: {sec:.1f} s; " + "; ".join(ln[6:] for ln in log.splitlines() if ln.startswith("info:")))
    d = m.read_wrdata(folder / "slew.dat", ["vo1", "vs1", "vo2", "vs2"])
    slew = {}
    for k, (vo, vs) in enumerate((("vo1", "vs1"), ("vo2", "vs2")), start=1):
        slew[k], rates, slewing = slew_rate(d["time"], d[vo])
        jump = max(abs(np.interp(t + 2e-9, d["time"], d[vs]) - np.interp(t - 1e-10, d["time"], d[vs]))
                   for t in STEP_T[:2])
        say(f"info: ota{k} slew {slew[k]:.4g} V/us; steps " +
            ", ".join(f"{s:+.3f} V at {r / 1e6:.4g} V/us" for _, s, r in rates) +
            f"; summing nodes jump {jump * 1e3:.0f} mV" +
            ("" if slewing else "; not slewing at these steps: the rate is a lower bound"))

    out = {
        "caps_pf": caps,
        "ota1": {"vo_v": tables["a"][0].tolist(), "vsum_v": tables["a"][1].tolist(),
                 "fc_p2_fsr0_mhz": fig1[0]["ugbw_mhz"], "fc_p2_fsr1_mhz": fig1[1]["ugbw_mhz"],
                 "fc_p1_mhz": fig1[0]["ugbw_p1_mhz"], "slew_v_per_us": slew[1]},
        "ota2": {"vo_v": tables["b"][0].tolist(), "vsum_v": tables["b"][1].tolist(),
                 "fc_lg0_mhz": fc2[0], "fc_lg1_mhz": fc2[1], "fc_lg2_mhz": fc2[2],
                 "slew_v_per_us": slew[2]},
        "noise_fsr0": noise[0],
        "noise_fsr1": noise[1],
    }
    say("info: caps " + ", ".join(f"{k} {v:.4g} pF" for k, v in caps.items()))
    say(f"info: ota1 crossings p2 {out['ota1']['fc_p2_fsr0_mhz']:.4g} MHz (fsr 0), "
        f"{out['ota1']['fc_p2_fsr1_mhz']:.4g} MHz (fsr 1), p1 {out['ota1']['fc_p1_mhz']:.4g} MHz "
        f"(fsr 1: {fig1[1]['ugbw_p1_mhz']:.4g} MHz); slew {slew[1]:.4g} V/us")
    say(f"info: ota2 crossings {fc2[0]:.4g}, {fc2[1]:.4g}, {fc2[2]:.4g} MHz (lowgain 0, 1, 2); "
        f"slew {slew[2]:.4g} V/us")
    say(f"info: model_ota took {time.monotonic() - start:.1f} s")
    return out


def figures(out):
    """A few figures of the parameter set, for stdout."""
    o1, o2, c = out["ota1"], out["ota2"], out["caps_pf"]
    return {"ota1_fc_mhz": o1["fc_p2_fsr0_mhz"], "ota1_fc_fsr1_mhz": o1["fc_p2_fsr1_mhz"],
            "ota1_fc_p1_mhz": o1["fc_p1_mhz"], "ota1_slew_v_per_us": o1["slew_v_per_us"],
            "ota1_gain_db": mid_gain_db(np.array(o1["vo_v"]), np.array(o1["vsum_v"])),
            "ota2_fc_lg0_mhz": o2["fc_lg0_mhz"], "ota2_fc_lg1_mhz": o2["fc_lg1_mhz"],
            "ota2_fc_lg2_mhz": o2["fc_lg2_mhz"], "ota2_slew_v_per_us": o2["slew_v_per_us"],
            "ota2_gain_db": mid_gain_db(np.array(o2["vo_v"]), np.array(o2["vsum_v"])),
            "cp1_pf": c["cp1"], "cp2_pf": c["cp2"]}


def main(argv):
    if argv:
        print(f"error: no arguments expected, got {' '.join(argv)}", file=sys.stderr)
        return 2
    try:
        run_dir = ngrun.env("SIGNOFF_DIR")
        out = measure(run_dir, ngrun.env("SIGNOFF_HEADER"), ngrun.env("SIGNOFF_NETLIST"))
    except (BenchError, m.MeasureError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    Path(run_dir, "model_ota.json").write_text(json.dumps(out, indent=1))
    for k, v in figures(out).items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
