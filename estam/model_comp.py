"""Command bench model_comp: the model's comparator and detector parameters at the corner of
$SIGNOFF_HEADER, without mismatch.

Run by signoff in the project's root as
    python3 -m estam.model_comp
It prints the figures as `name = number`, writes model_comp.json into $SIGNOFF_DIR, and exits
non-zero with the reason when a run fails or a figure cannot be judged.
"""
import json
import sys
from pathlib import Path

import numpy as np

from estam import comp_kick as ck
from estam import det_mc as dm
from estam import measure as m
from estam import ngrun
from estam.int2_ac import deck
from estam.ngrun import BenchError, env

ROOT = Path(__file__).resolve().parent.parent
COMP_TEMPLATE = ROOT / "benches" / "model_comp.sp"
DET_TEMPLATE = ROOT / "benches" / "model_det.sp"
COMP_DATA = "model_comp.dat"
DET_DATA = "model_det.dat"
COMP_COLUMNS = ["p1", "phi2", "dbit", "vddp", "kind", "v2d", "lat"]
DET_COLUMNS = ["near", "v2d", "vddw"]
MINUTES = 10                  # safety net for each run

PERIOD = ck.PERIOD
T0 = 1e-6                     # phi1's first rise
RST_CYCLES = 8                # rst falls in cycle 7's p2
RST_LEFT = -1.0e-3            # v2 left by rst's release at tt (-1.8 mV at ss_cold)
START = (0.0, 0.2, -0.2, 0.2)
FULL = 0.4
# the extracted int2's step, fitted to the held v2 of a tt run (rms error 0.02 mV):
# v2 += A_V1 v1 - B_BIT y vref + B_PREV y' vref - LEAK v2, y' the bit before; the drawn step
# (7/12 v1 - y vref / 6) missed the held values by up to 4 mV
A_V1, B_BIT, B_PREV, LEAK = 0.5778, 0.1666, 0.0013, 0.0011
# 0.4 mV steps: the inputs either side of a threshold within 0.2 mV of it, the model's need, at
# 2 cycles a dynamic test and 1 a static one (up and down interleave 0.2 mV apart); finer steps
# gain little where the trap run's own decisions scatter over up to 3 mV about the threshold
STEP = 0.4e-3
DYNAMIC = tuple(STEP * k for k in range(-10, 11))
UP = DYNAMIC
DOWN = tuple(STEP * (k + 0.5) for k in range(9, -11, -1))
WIDEST_GAP = 0.6e-3           # between the held inputs around a flip
SAME_SIGN = 0.05              # a step below this alternates the bit

COMP_KEYS = ("vos_mv", "vos_after_neg_mv", "vos_after_pos_mv")
DET_KEYS = ("vh_pos_mv", "vh_neg_mv", "vl_pos_mv", "vl_neg_mv")
CLASSES = (("vos_after_neg_mv", (("after_neg", -1),)), ("vos_after_pos_mv", (("after_pos", +1),)),
           ("vos_mv", (("up", None), ("down", None))))


def log(text):
    print(text, file=sys.stderr)


# the held v2 sequence

def schedule():
    """(held v2 in V, kind) of every cycle from phi1's first rise: rst, the start, the tests after
    -400 mV and after +400 mV in turn, the up and down staircases, and a last cycle."""
    s = [(0.0, -1)] * RST_CYCLES + [(v, 0) for v in START]
    # in turn, so that the held +-400 mV's leak (0.3 mV a cycle at tt) does not add up
    for v in DYNAMIC:
        s += [(-FULL, 0), (v, ck.KINDS["after_neg"]), (FULL, 0), (v, ck.KINDS["after_pos"])]
    s += [(v, ck.KINDS["up"]) for v in UP]
    s += [(v, ck.KINDS["down"]) for v in DOWN]
    return s + [(0.0, 0)]


def drive(sched, vref):
    """v1 (differential, V) and the dac bit (+1/-1) of each cycle, so that v2 steps to the next
    held value. The bit opposes a large step (so it is the sign of a full-scale v2, as a decision
    would be) and alternates on a small one."""
    v1, bits = [], []
    y = +1
    for c, (h, _) in enumerate(sched):
        before = y
        if c < RST_CYCLES or c + 1 == len(sched):
            y = -y
            v1.append(0.0)
            bits.append(y)
            continue
        if c == RST_CYCLES:
            h = RST_LEFT
        step = sched[c + 1][0] - h
        y = -int(np.sign(step)) if abs(step) >= SAME_SIGN else -y
        v1.append((step + (B_BIT * y - B_PREV * before) * vref + LEAK * h) / A_V1)
        bits.append(y)
    return v1, bits


def pwl(points):
    """A pwl list: (time, value) pairs, 1 ns edges, a point pair only where the value changes."""
    out = [f"0 {points[0][1]}"]
    last = points[0][1]
    for t, v in points[1:]:
        if v != last:
            out.append(f"{1e9 * t:.4f}n {last} {1e9 * (t + 1e-9):.4f}n {v}")
            last = v
    return "\n+ ".join(" ".join(out[i:i + 4]) for i in range(0, len(out), 4))


def sources(sched, vref):
    """The deck's fields: v1p, v1n, bit, bitb, kind pwl lists, the stop time and the time the run
    must reach."""
    v1, bits = drive(sched, vref)
    # v1 and the kind of cycle c are set mid-p2 of cycle c - 1; the bit 5 ns after p1 of cycle c
    at_v1 = [T0 + (c - 0.25) * PERIOD for c in range(len(sched))]
    at_bit = [T0 + c * PERIOD + 5e-9 for c in range(len(sched))]
    at_v1[0] = 0.0
    at_bit[0] = 0.0
    stop = T0 + len(sched) * PERIOD
    return {
        "v1p": pwl([(t, f"{v / 2:.7g}") for t, v in zip(at_v1, v1)]),
        "v1n": pwl([(t, f"{-v / 2:.7g}") for t, v in zip(at_v1, v1)]),
        "bit": pwl([(t, "{vdd}" if b > 0 else "0") for t, b in zip(at_bit, bits)]),
        "bitb": pwl([(t, "0" if b > 0 else "{vdd}") for t, b in zip(at_bit, bits)]),
        "kind": pwl([(t, str(k)) for t, (_, k) in zip(at_v1, sched)]),
        "tstop": f"{1e9 * stop:.4f}n",
        "tend": f"{stop - 0.1e-6:.6e}",
    }


# readings

def threshold(v, bits):
    """(threshold, decisions on its wrong side, held inputs either side of it) of one class: the
    input above which as many tests lie as were decided +1. Where the decisions are in order this
    is comp_kick's flip point; where they scatter (the trap run's decisions within about a
    millivolt of the threshold) it keeps to the middle of the scatter, where the flip point jumps
    to one end. Fails as flip_point does, and where the inputs either side are further apart than
    the model can use."""
    ck.flip_point(v, bits)
    v = np.asarray(v, float)
    b = np.asarray(bits)
    vs = np.sort(v)
    below = v.size - int(np.count_nonzero(b == 1))
    lo, hi = vs[below - 1], vs[below]
    f = (lo + hi) / 2
    if hi - lo > WIDEST_GAP:
        raise m.MeasureError(f"the flip at {1e3 * f:.2f} mV lies between inputs {1e3 * lo:.2f} and "
                             f"{1e3 * hi:.2f} mV, wider than {1e3 * WIDEST_GAP:.1f} mV apart")
    wrong = int(np.count_nonzero((b == 1) & (v < f)) + np.count_nonzero((b == -1) & (v > f)))
    return f, wrong, (lo, hi)


def comparator(d):
    """The comparator's thresholds (mV) from a record of benches/model_comp.sp, and notes for the
    log. Fails on an undecided cycle, a test that does not follow its full-scale decision, or a
    flip outside the inputs or between inputs too far apart."""
    c = ck.decisions(d)
    undecided = np.nonzero(~c["split"])[0]
    if undecided.size:
        i = undecided[0]
        raise m.MeasureError(f"{undecided.size} decisions undecided at phi2 (the first on "
                             f"{1e3 * c['held'][i]:.2f} mV, kind {c['kind'][i]})")
    out, notes = {}, []
    for key, parts in CLASSES:
        tests = [ck.tests_of(c, name, sign) for name, sign in parts]
        v = np.concatenate([t[0] for t in tests])
        b = np.concatenate([t[1] for t in tests])
        try:
            f, wrong, (lo, hi) = threshold(v, b)
        except m.MeasureError as e:
            raise m.MeasureError(f"{key}: {e}") from e
        out[key] = 1e3 * float(f)
        flip = 1e3 * ck.flip_point(v, b)[0]
        notes.append(f"{key}: {v.size} tests from {1e3 * v.min():.2f} to {1e3 * v.max():.2f} mV, "
                     f"threshold between {1e3 * lo:.2f} and {1e3 * hi:.2f} mV, {wrong} on its "
                     f"wrong side; decided +1 from {1e3 * v[b == 1].min():.2f} mV, -1 up to "
                     f"{1e3 * v[b == -1].max():.2f} mV; comp_kick's flip point {flip:.3f} mV")
    notes.append(f"longest decision {1e9 * float(np.max(c['delay'])):.2f} ns")
    return out, notes


def detector(d):
    """The window's engage and release levels (mV of v2), checked for 3 VL < VH on each side."""
    lv = dm.window_levels(d)
    for side in ("pos", "neg"):
        vh, vl = lv[f"vh_{side}_mv"], lv[f"vl_{side}_mv"]
        if not 3 * vl < vh:
            raise m.MeasureError(f"detector, v2 {'> 0' if side == 'pos' else '< 0'}: 3 VL = "
                                 f"{3 * vl:.1f} mV is not below VH = {vh:.1f} mV "
                                 f"(VL {vl:.1f} mV): a release would re-engage at once")
    return {k: float(lv[k]) for k in DET_KEYS}


# runs

def simulate(run_dir, name, text):
    """Write the deck and run it with ngspice in run_dir; returns its seconds."""
    Path(run_dir, f"{name}.sp").write_text(text)
    return ngrun.run(run_dir, f"{name}.sp", MINUTES)[1]


def measure(run_dir, header, netlist):
    """The comparator's and detector's parameters at the header's corner:
    {"comparator": {vos_mv, vos_after_neg_mv, vos_after_pos_mv}, "detector": {vh_pos_mv,
    vh_neg_mv, vl_pos_mv, vl_neg_mv}}. Runs benches/model_comp.sp and benches/model_det.sp in
    run_dir, one after the other; raises BenchError or MeasureError with the reason."""
    run_dir = Path(run_dir)
    for f in (header, netlist):
        if not Path(f).is_file():
            raise BenchError(f"no file {f}")
    p = ngrun.header_levels(header)
    common = {"header": Path(header).resolve(), "netlist": Path(netlist).resolve(), "root": ROOT}
    for old in (COMP_DATA, DET_DATA):
        if (run_dir / old).exists():
            (run_dir / old).unlink()

    sched = schedule()
    text = deck(COMP_TEMPLATE.read_text(), {**common, **sources(sched, p["vrefp"] - p["vrefn"])})
    secs = simulate(run_dir, "model_comp", text)
    log(f"info: model_comp run {secs:.1f} s ({len(sched)} cycles)")
    comp, notes = comparator(m.read_wrdata(run_dir / COMP_DATA, COMP_COLUMNS))
    for n in notes:
        log(f"info: {n}")

    secs = simulate(run_dir, "model_det", deck(DET_TEMPLATE.read_text(), common))
    log(f"info: model_det run {secs:.1f} s")
    det = detector(m.read_wrdata(run_dir / DET_DATA, DET_COLUMNS))

    for k in COMP_KEYS:
        log(f"info: comparator {k} = {comp[k]:.3f} mV")
    for k in DET_KEYS:
        log(f"info: detector {k} = {det[k]:.2f} mV")
    return {"comparator": {k: comp[k] for k in COMP_KEYS}, "detector": det}


def main(argv=()):
    if argv:
        log(f"error: no arguments expected, got {' '.join(argv)}")
        return 2
    try:
        run_dir = env("SIGNOFF_DIR")
        out = measure(run_dir, env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST"))
        Path(run_dir, "model_comp.json").write_text(json.dumps(out, indent=2) + "\n")
    except (BenchError, m.MeasureError, OSError) as e:
        log(f"error: {e}")
        return 1
    for part in out.values():
        for k, v in part.items():
            print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
