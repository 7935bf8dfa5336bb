"""Figures of benches/comp_kick.sp: the comparator's kickback onto the held v2, its memory of a
full-scale decision, and its dynamic and static offsets, once for each of the deck's two runs.

Run by signoff after the deck as `python3 -m estam.comp_kick`; reads comp_kick_gear.dat and
comp_kick_trap.dat in $SIGNOFF_DIR and prints `name = number` lines prefixed trap_ and gear_; exits
non-zero with the reason when a record cannot be read or a figure cannot be judged (its line is
then not printed).
"""
import os
import sys

import numpy as np

from estam import measure as m

PERIOD = 390.625e-9          # 1 / 2.56 MHz
SAMPLE_OFFSET = PERIOD / 4   # the decision is read mid-p2, after phi2 rises
HELD_LEVEL = 0.25            # of vdd, on p1's rise: v2 held at the decision, as estam.mod_dc reads it
BAND = 0.005                 # decisions closer than this to the offset are not judged (R18)
FULL_SCALE_MIN = 0.3         # the cycle before a memory or dynamic test is beyond this, other sign
MEMORY_RANGE = (0.005, 0.020)
KINDS = {"start": 0, "mem_pos": 1, "mem_neg": 2, "after_neg": 3, "after_pos": 4, "up": 5, "down": 6}
RUNS = ["trap", "gear"]
COLUMNS = ["p1", "phi2", "dbit", "vddp", "kind", "v2d", "v2r", "lat"]


def flip_point(v, bits):
    """Input at which decisions flip from -1 to +1: of the thresholds between the sorted inputs,
    those with the fewest decisions on the wrong side; returns (the middle of them, that count).
    Fails unless the threshold lies inside the inputs given."""
    v = np.asarray(v, float)
    b = np.asarray(bits)
    if v.shape != b.shape or v.size < 2:
        raise m.MeasureError("flip_point: need two or more equal-length inputs and decisions")
    if not np.all((b == 1) | (b == -1)):
        raise m.MeasureError("flip_point: decisions must be +1 or -1")
    order = np.argsort(v, kind="stable")
    v, b = v[order], b[order]
    # wrong[k]: threshold below v[k] (k = 0 .. n): +1 below it and -1 above it are wrong
    pos_below = np.concatenate([[0], np.cumsum(b == 1)])
    neg_above = np.concatenate([np.cumsum((b == -1)[::-1])[::-1], [0]])
    wrong = pos_below + neg_above
    best = np.nonzero(wrong == wrong.min())[0]
    if best[0] == 0 or best[-1] == v.size:
        raise m.MeasureError("flip_point: the decisions do not flip inside the inputs given")
    thr = [(v[k - 1] + v[k]) / 2 for k in (best[0], best[-1])]
    return float(np.mean(thr)), int(wrong.min())


def clocked(d):
    """Each decision's clocking from a record: the held instants (p1's rise), p1 at half supply,
    p1's fall, phi2's rises, the kinds, the decisions (read mid-p2), whether the latch split
    before phi2 and when (phi2's rise where it did not), and the time axis. Every cycle, rst's
    included."""
    t = d["time"]
    vdd = float(d["vddp"][-1])
    if not vdd > 1.0:
        raise m.MeasureError(f"supply at the end is {vdd:.3f} V")
    p1_rises = m.crossings(t, d["p1"], HELD_LEVEL * vdd, +1)
    p1_falls = m.crossings(t, d["p1"], HELD_LEVEL * vdd, -1)
    p1_mid = m.crossings(t, d["p1"], vdd / 2, +1)
    edges = m.crossings(t, d["phi2"], vdd / 2, +1)
    edges = edges[edges + SAMPLE_OFFSET <= t[-1]]
    edges = edges[edges > p1_rises.min()] if p1_rises.size else edges
    if edges.size < 2:
        raise m.MeasureError("fewer than two cycles in the record")
    t_held = m.last_before(p1_rises, edges)
    t_mid = m.last_before(p1_mid, edges)
    t_fall = m.last_before(p1_falls, edges)
    if np.any(t_fall < t_held):
        raise m.MeasureError("p1 does not fall between its rise and phi2's")
    kind_raw = m.sample_at(t, d["kind"], t_held)
    kind = np.rint(kind_raw).astype(int)
    if np.any(np.abs(kind_raw - kind) > 0.1) or np.any((kind < -1) | (kind > 6)):
        raise m.MeasureError("the cycle kinds are not whole numbers from -1 to 6")
    bits = m.to_bits(m.sample_at(t, d["dbit"], edges + SAMPLE_OFFSET), vdd / 2)
    splits = m.crossings(t, np.abs(d["lat"]), vdd / 2, +1)
    n = edges.size
    t_dec = np.empty(n)
    split = np.zeros(n, bool)
    for i in range(n):
        inside = splits[(splits > t_held[i]) & (splits < edges[i])]
        split[i] = inside.size > 0
        t_dec[i] = inside[0] if inside.size else edges[i]
    return {"t": t, "edges": edges, "t_held": t_held, "t_mid": t_mid, "t_fall": t_fall,
            "kind": kind, "bits": bits, "t_dec": t_dec, "split": split}


def decisions(d):
    """One entry per decision after rst (kind -1 left out), from a record of the d slice alone:
    held v2, decision, kind, delay, and whether the latch split before phi2."""
    k = clocked(d)
    keep = k["kind"] >= 0
    if not np.any(keep):
        raise m.MeasureError("no cycle after rst")
    return {
        "held": m.sample_at(k["t"], d["v2d"], k["t_held"])[keep],
        "bits": k["bits"][keep],
        "kind": k["kind"][keep],
        "delay": (k["t_dec"] - k["t_mid"])[keep],
        "split": k["split"][keep],
    }


def cycles(d):
    """One entry per decision after rst (kind -1 left out): held v2, decision, kind, delay, and
    the kick, v2d - v2r taken from its value at the held instant: its largest size while p1 is
    high, its value at the decision instant (the latch's outputs apart by half the supply) and
    what is left at the next cycle's held instant."""
    k = clocked(d)
    t, t_held, t_fall, t_dec = k["t"], k["t_held"], k["t_fall"], k["t_dec"]
    kick = d["v2d"] - d["v2r"]
    k_held = m.sample_at(t, kick, t_held)
    n = k["edges"].size
    peak, carry = np.empty(n), np.full(n, np.nan)
    for i in range(n):
        w = (t >= t_held[i]) & (t <= t_fall[i])
        peak[i] = np.max(np.abs(kick[w] - k_held[i])) if np.any(w) else 0.0
        if i + 1 < n:
            carry[i] = k_held[i + 1] - k_held[i]
    keep = k["kind"] >= 0
    if not np.any(keep):
        raise m.MeasureError("no cycle after rst")
    return {
        "held": m.sample_at(t, d["v2d"], t_held)[keep],
        "bits": k["bits"][keep],
        "kind": k["kind"][keep],
        "kick_peak": peak[keep],
        "kick_dec": (m.sample_at(t, kick, t_dec) - k_held)[keep],
        "kick_carry": carry[keep],
        "delay": (t_dec - k["t_mid"])[keep],
        "split": k["split"][keep],
    }


def tests_of(c, name, prev_sign):
    """Held inputs and decisions of one kind of test; with prev_sign, each must follow a
    full-scale decision of that sign (its own held value beyond FULL_SCALE_MIN)."""
    idx = np.nonzero(c["kind"] == KINDS[name])[0]
    if idx.size == 0:
        raise m.MeasureError(f"no {name} test in the record")
    if prev_sign is not None:
        if idx[0] == 0:
            raise m.MeasureError(f"the first {name} test has no cycle before it")
        prev_v, prev_b = c["held"][idx - 1], c["bits"][idx - 1]
        if np.any(prev_sign * prev_v < FULL_SCALE_MIN) or np.any(prev_b != prev_sign):
            raise m.MeasureError(f"a {name} test does not follow a full-scale decision of sign "
                                 f"{prev_sign:+d}")
    return c["held"][idx], c["bits"][idx]


def figures_of(c):
    """The figures of one run, from its cycles (mV, ns, counts), and the reasons for those that
    could not be judged (a flip point outside the inputs, decisions that do not flip)."""
    out, problems = {}, []
    mem_wrong = 0
    for name, sign in (("mem_pos", +1), ("mem_neg", -1)):
        v, b = tests_of(c, name, -sign)
        lo, hi = MEMORY_RANGE
        if np.any((sign * v < lo) | (sign * v > hi)):
            raise m.MeasureError(f"a {name} test held {1e3 * v[np.argmax(np.abs(sign * v - 0.01))]:.1f} mV, "
                                 f"not {1e3 * lo:.0f} to {1e3 * hi:.0f} mV of sign {sign:+d}")
        mem_wrong += int(np.count_nonzero(b != sign))
        out[f"{name}_held_mv"] = 1e3 * float(np.mean(v))
    out["memory_errors"] = mem_wrong
    out["memory_tests"] = int(np.count_nonzero((c["kind"] == 1) | (c["kind"] == 2)))
    # no mismatch here, so the comparator's own offset is 0 (R18)
    out["decision_errors"] = m.decision_errors(c["held"], c["bits"], 0.0, BAND)
    # a latch that never splits before phi2 has not regenerated: its bit is whatever the sr latch
    # holds, so it is counted and left out of the kick at the decision and the delay
    split = c["split"]
    out["undecided"] = int(np.count_nonzero(~split))
    if not np.any(split):
        raise m.MeasureError("the latch split in no cycle")
    out["kick_peak_mv"] = 1e3 * float(np.max(c["kick_peak"]))
    out["kick_decision_mv"] = 1e3 * float(np.max(np.abs(c["kick_dec"][split])))
    carry = c["kick_carry"][np.isfinite(c["kick_carry"])]
    if carry.size == 0:
        raise m.MeasureError("no cycle is followed by another")
    out["kick_carry_mv"] = 1e3 * float(np.max(np.abs(carry)))
    out["delay_max_ns"] = 1e9 * float(np.max(c["delay"][split]))
    disorder = 0
    classes = [("dyn_offset_neg_mv", [("after_neg", -1)]), ("dyn_offset_pos_mv", [("after_pos", +1)]),
               ("static_offset_mv", [("up", None), ("down", None)])]
    for key, parts in classes:
        tests = [tests_of(c, name, sign) for name, sign in parts]
        try:
            f, w = flip_point(np.concatenate([v for v, _ in tests]), np.concatenate([b for _, b in tests]))
        except m.MeasureError as e:
            problems.append(f"{key}: {e}")
            continue
        out[key] = 1e3 * f
        disorder += w
    if not problems:
        out["disorder"] = disorder
    return out, problems


def main():
    """Print each run's figures, prefixed by its name; exit 1 if any figure could not be judged
    or a record could not be read (its figures are then not printed)."""
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        print("error: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    status = 0
    for name in RUNS:
        try:
            d = m.read_wrdata(os.path.join(run_dir, f"comp_kick_{name}.dat"), COLUMNS)
            out, problems = figures_of(cycles(d))
        except m.MeasureError as e:
            print(f"error: {name} run: {e}", file=sys.stderr)
            status = 1
            continue
        for k, v in out.items():
            print(f"{name}_{k} = {v:.6g}" if isinstance(v, float) else f"{name}_{k} = {v}")
        for p in problems:
            print(f"error: {name} run: {p}", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
