"""Tests of the comparator kickback bench's post script (estam/comp_kick.py).

Synthetic records shaped like those benches/comp_kick.sp writes: clocks, the held v2 of each
cycle changed mid-p2, a decision that follows a known threshold for each kind of test, the
latch splitting a known time after p1, and a triangular kick of known height on the d slice
only. Known answers are tight enough to catch a factor of 2, a swapped edge or a swapped sign;
the largest kick is put first and last; missing, garbled and unjudgeable inputs fail. The records
are written to tests/cases/comp_kick*.dat (ignored by git).
"""
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from estam import comp_kick as ck      # noqa: E402
from estam import measure as m         # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
T = ck.PERIOD
VDD = 1.8
T0 = 1e-6
RISE = 1e-9
DELAY = 3.5e-9                         # p1 at half supply to the latch's split
KICK_AT = 2.5e-9                       # kick apex after p1 at half supply; half width 2 ns


def schedule(thr_neg=9e-3, thr_pos=-5e-3, up=3e-3, down=3e-3):
    """(held v2, kind, threshold) for each cycle: 2 of rst, a start, the memory tests, both
    dynamic staircases and the up and down staircase, with decision thresholds as given."""
    s = [(0.0, -1, 0.0), (0.0, -1, 0.0), (0.2, 0, 0.0), (-0.4, 0, 0.0)]
    for _ in range(2):
        s += [(0.011, 1, 0.0), (0.4, 0, 0.0), (-0.009, 2, 0.0), (-0.4, 0, 0.0)]
    for x in range(-20, 21, 2):
        s += [(-0.4, 0, 0.0), (x * 1e-3, 3, thr_neg)]
    for x in range(-20, 21, 2):
        s += [(0.4, 0, 0.0), (x * 1e-3, 4, thr_pos)]
    for x in range(-9, 10, 2):
        s += [(x * 1e-3, 5, up)]
    for x in range(9, -10, -2):
        s += [(x * 1e-3, 6, down)]
    return s + [(0.0, 0, 0.0)]


def ramp(t, at, lo, hi):
    return lo + (hi - lo) * np.clip((t - at) / RISE, 0, 1)


def write_record(name, sched=None, kicks=None, flip=None, drop=None, garble=False, no_split=None,
                 steps=None):
    """A record as the deck writes it; kicks: cycle -> kick height (V); flip: cycles whose
    decision is inverted; drop: a column left out; no_split: a cycle where the latch never splits;
    steps: cycle -> a step (V) left by its kick from the apex on."""
    sched = schedule() if sched is None else sched
    kicks = kicks or {}
    steps = steps or {}
    n = len(sched)
    fine = [T0 + c * T + np.arange(-1e-9, 12e-9, 0.1e-9) for c in range(n)]
    t = np.unique(np.concatenate([np.arange(0, T0 + n * T, 2e-9), *fine]))
    p1 = np.zeros_like(t)
    phi2 = np.zeros_like(t)
    dbit = np.zeros_like(t)
    v2 = np.zeros_like(t)
    kind = np.zeros_like(t)
    lat = np.zeros_like(t)
    kick = np.zeros_like(t)
    for c, (v, k, thr) in enumerate(sched):
        tc = T0 + c * T
        on = (t >= tc - T / 4) & (t < tc + 3 * T / 4)
        v2[on] = v
        kind[on] = k
        p1 += ramp(t, tc, 0, VDD) - ramp(t, tc + 185e-9, 0, VDD)
        phi2 += ramp(t, tc + T / 2, 0, VDD) - ramp(t, tc + T / 2 + 185e-9, 0, VDD)
        bit = 1 if v > thr else -1
        if flip and c in flip:
            bit = -bit
        t_half = tc + RISE / 2
        t_dec = t_half + DELAY
        if k >= 0 and c != no_split:
            lat += bit * (ramp(t, t_dec - RISE / 2, 0, VDD) - ramp(t, tc + 185e-9, 0, VDD))
        level = VDD if bit > 0 else 0.0
        dbit = np.where(t >= t_dec, level, dbit) if c else np.full_like(t, level)
        if c in kicks:
            kick += kicks[c] * np.clip(1 - np.abs(t - (t_half + KICK_AT)) / 2e-9, 0, None)
        if c in steps:
            kick += np.where(t >= t_half + KICK_AT, steps[c], 0.0)
    v2r = v2
    cols = {"p1": p1, "phi2": phi2, "dbit": dbit, "vddp": np.full_like(t, VDD), "kind": kind,
            "v2d": v2r + kick, "v2r": v2r, "lat": lat}
    names = [k for k in ck.COLUMNS if k != drop]
    path = os.path.join(CASES, name)
    data = np.column_stack([t] + [cols[k] for k in names])
    np.savetxt(path, data, fmt="%.12e", header=" ".join(["time"] + names), comments=" ")
    if garble:
        with open(path) as f:
            lines = f.readlines()
        lines[len(lines) // 2] = lines[len(lines) // 2].replace("e", "x", 1)
        with open(path, "w") as f:
            f.writelines(lines)
    return path


@pytest.fixture(scope="module")
def base():
    os.makedirs(CASES, exist_ok=True)
    return write_record("comp_kick_base.dat")


def figs(path):
    out, problems = ck.figures_of(ck.cycles(m.read_wrdata(path, ck.COLUMNS)))
    assert problems == []
    return out


# --- known answers ------------------------------------------------------------------------

def test_offsets_known(base):
    f = figs(base)
    assert f["dyn_offset_neg_mv"] == pytest.approx(9.0, abs=0.01)     # between 8 and 10 mV
    assert f["dyn_offset_pos_mv"] == pytest.approx(-5.0, abs=0.01)    # between -6 and -4 mV
    assert f["static_offset_mv"] == pytest.approx(4.0, abs=0.01)      # between 3 and 5 mV
    assert f["memory_errors"] == 0
    assert f["memory_tests"] == 4
    assert f["mem_pos_held_mv"] == pytest.approx(11.0, abs=0.01)
    assert f["mem_neg_held_mv"] == pytest.approx(-9.0, abs=0.01)
    assert f["disorder"] == 0
    assert f["delay_max_ns"] == pytest.approx(1e9 * DELAY, abs=0.05)
    assert f["kick_peak_mv"] < 1e-6
    assert f["kick_carry_mv"] < 1e-6


def test_offsets_swapped():
    p = write_record("comp_kick_swap.dat", sched=schedule(thr_neg=-5e-3, thr_pos=9e-3, up=-1e-3, down=-1e-3))
    f = figs(p)
    assert f["dyn_offset_neg_mv"] == pytest.approx(-5.0, abs=0.01)
    assert f["dyn_offset_pos_mv"] == pytest.approx(9.0, abs=0.01)
    assert f["static_offset_mv"] == pytest.approx(0.0, abs=0.01)


def test_decision_errors_counted():
    # against the sign of v2 (no mismatch) and a 5 mV band: 6 and 8 mV after -400 mV (threshold
    # 9) are wrong; -4 mV after +400 mV (threshold -5) and 3 mV on the staircase are inside the band
    f = figs(write_record("comp_kick_err.dat"))
    assert f["decision_errors"] == 2
    g = figs(write_record("comp_kick_err2.dat", sched=schedule(thr_pos=-9e-3)))
    assert g["decision_errors"] == 4                                  # and -8, -6 after +400 mV


@pytest.mark.parametrize("first", [True, False])
def test_kick_worst_in_both_orders(first):
    sched = schedule()
    tests = [i for i, s in enumerate(sched) if s[1] == 3]
    a, b = (tests[0], tests[-1]) if first else (tests[-1], tests[0])
    p = write_record(f"comp_kick_k{int(first)}.dat", sched, kicks={a: 0.020, b: 0.008},
                     steps={b: -0.003})
    f = figs(p)
    assert f["kick_peak_mv"] == pytest.approx(20.0, rel=0.02)
    # the split comes 1 ns after the apex, with a half width of 2 ns: half remains (10 mV in a;
    # 4 - 3 mV in b)
    assert f["kick_decision_mv"] == pytest.approx(10.0, rel=0.05)
    # the step stays to the next held instant, once; later cycles are taken from their own
    assert f["kick_carry_mv"] == pytest.approx(3.0, rel=0.02)


def test_memory_error_and_disorder():
    sched = schedule()
    mem = [i for i, s in enumerate(sched) if s[1] == 1]
    dyn = [i for i, s in enumerate(sched) if s[1] == 3 and s[0] > 0.015]
    f = figs(write_record("comp_kick_mem.dat", sched, flip={mem[0], dyn[0]}))
    assert f["memory_errors"] == 1
    assert f["disorder"] == 1
    assert f["dyn_offset_neg_mv"] == pytest.approx(9.0, abs=0.01)


def test_flip_point_ties_and_order():
    assert ck.flip_point([3, 1, 2, 0], [1, -1, 1, -1]) == (pytest.approx(1.5), 0)
    assert ck.flip_point([-3, -2, -1, 0], [-1, 1, -1, 1]) == (pytest.approx(-1.5), 1)
    assert ck.flip_point([0, 1], [-1, 1])[0] == pytest.approx(0.5)


# --- unjudgeable input fails ---------------------------------------------------------------

@pytest.mark.parametrize("v,b", [([0, 1, 2], [1, 1, 1]), ([0, 1, 2], [-1, -1, -1]),
                                 ([0, 1], [1, 0]), ([0], [1]), ([0, 1], [1])])
def test_flip_point_fails(v, b):
    with pytest.raises(m.MeasureError):
        ck.flip_point(v, b)


def test_no_flip_in_range_fails():
    p = write_record("comp_kick_noflip.dat", sched=schedule(thr_neg=0.05))
    out, problems = ck.figures_of(ck.cycles(m.read_wrdata(p, ck.COLUMNS)))
    assert len(problems) == 1 and problems[0].startswith("dyn_offset_neg_mv")
    assert "dyn_offset_neg_mv" not in out and "disorder" not in out
    assert out["dyn_offset_pos_mv"] == pytest.approx(-5.0, abs=0.01)


def test_no_split_counted():
    sched = schedule()
    c = [i for i, s in enumerate(sched) if s[1] == 4][3]
    out = figs(write_record("comp_kick_nosplit.dat", sched, no_split=c))
    assert out["undecided"] == 1
    assert out["delay_max_ns"] == pytest.approx(1e9 * DELAY, abs=0.05)
    assert figs(write_record("comp_kick_split.dat", sched))["undecided"] == 0


def test_full_scale_wrong_fails():
    sched = schedule()
    c = [i for i, s in enumerate(sched) if s[1] == 3][5] - 1
    with pytest.raises(m.MeasureError):
        figs(write_record("comp_kick_fs.dat", sched, flip={c}))


def test_memory_level_off_fails():
    sched = [(0.03, k, t) if k == 1 else (v, k, t) for v, k, t in schedule()]
    with pytest.raises(m.MeasureError):
        figs(write_record("comp_kick_memlvl.dat", sched))


def run_post(folder):
    env = dict(os.environ, SIGNOFF_DIR=folder)
    return subprocess.run([sys.executable, "-m", "estam.comp_kick"], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def test_post_prints_both_runs(base, tmp_path):
    for r in ck.RUNS:
        os.symlink(base, tmp_path / f"comp_kick_{r}.dat")
    res = run_post(str(tmp_path))
    assert res.returncode == 0, res.stderr
    lines = dict(ln.split(" = ") for ln in res.stdout.splitlines())
    assert float(lines["gear_dyn_offset_neg_mv"]) == pytest.approx(9.0, abs=0.01)
    assert float(lines["trap_dyn_offset_pos_mv"]) == pytest.approx(-5.0, abs=0.01)
    assert len(lines) == 2 * 14


def test_post_unjudged_flip_fails(base, tmp_path):
    os.symlink(base, tmp_path / "comp_kick_gear.dat")
    os.symlink(write_record("comp_kick_noflip2.dat", sched=schedule(thr_pos=-0.05)),
               tmp_path / "comp_kick_trap.dat")
    res = run_post(str(tmp_path))
    assert res.returncode != 0
    assert "trap run: dyn_offset_pos_mv" in res.stderr
    assert "trap_dyn_offset_pos_mv =" not in res.stdout
    assert "gear_dyn_offset_pos_mv =" in res.stdout


@pytest.mark.parametrize("case", ["missing", "column", "garbled"])
def test_post_fails(base, tmp_path, case):
    if case == "column":
        os.symlink(write_record("comp_kick_nocol.dat", drop="lat"), tmp_path / "comp_kick_trap.dat")
    elif case == "garbled":
        os.symlink(write_record("comp_kick_garb.dat", garble=True), tmp_path / "comp_kick_trap.dat")
    os.symlink(base, tmp_path / "comp_kick_gear.dat")
    res = run_post(str(tmp_path))
    assert res.returncode != 0
    assert "trap_" not in res.stdout
    assert "error: trap run" in res.stderr
