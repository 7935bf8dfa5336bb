"""Tests of the project's own measurement code (estam/measure.py, estam/mod_dc.py).

Each test has a known answer tight enough to catch a factor of 2 or a swapped sign or edge;
every worst-of is tried with unequal values in both orders; missing and garbled inputs fail.
"""
import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "tests", "cases"))

from estam import measure as m          # noqa: E402
from estam import mod_dc                # noqa: E402
import make_cases                       # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


@pytest.fixture(scope="module")
def cases():
    make_cases.main()
    c = {k: os.path.join(CASES, f"mod_dc_{k}.dat") for k in ("pos", "neg")}
    c["edge"] = os.path.join(CASES, "edge.dat")
    c["edge_bowed"] = os.path.join(CASES, "edge_bowed.dat")
    c["edge1"] = os.path.join(CASES, "edge1.dat")
    return c


def load(cases, key, edge="edge", edge1="edge1"):
    sweeps = []
    for probe in (edge, edge1):
        root, ext = os.path.splitext(cases[probe])
        sweeps += [m.read_wrdata(p, mod_dc.EDGE_COLUMNS)
                   for p in (cases[probe], f"{root}_neg{ext}", f"{root}_pos{ext}")]
    return (m.read_wrdata(cases[key], mod_dc.COLUMNS), *sweeps)


# --- decoding ---------------------------------------------------------------------------

def test_decode_constant_and_density():
    assert m.decode(np.ones(128)) == 1.0
    assert m.decode(-np.ones(128)) == -1.0
    # three ones in four: density 0.75 of ones is +0.5 FS (a factor of 2 would give 1.0 or 0.25)
    b = np.tile([1, 1, 1, -1], 32)
    assert m.decode(b) == pytest.approx(0.5, abs=0.01)
    assert m.decode(-b) == pytest.approx(-0.5, abs=0.01)


def test_decode_weights_are_triangular():
    w = m.triangular_weights(64)
    assert w.size == 128 and w[0] == 1 and w[63] == 64 and w[64] == 64 and w[-1] == 1
    # a single +1 at the centre moves the value far more than one at the edge
    b = -np.ones(128)
    b[64] = 1
    centre = m.decode(b)
    b = -np.ones(128)
    b[0] = 1
    edge = m.decode(b)
    assert centre - (-1) == pytest.approx(64 * 2 / w.sum())
    assert edge - (-1) == pytest.approx(1 * 2 / w.sum())


@pytest.mark.parametrize("u", [0.9, -0.9, 0.5, -0.503, 0.123])
def test_decode_ideal_loop(u):
    ys, _, _ = make_cases.ideal_bits(u, 228)
    assert m.decode(ys[99:227]) == pytest.approx(u, abs=0.01)


def test_decode_rejects_bad_bits():
    with pytest.raises(m.MeasureError):
        m.decode(np.ones(100))                    # too few
    with pytest.raises(m.MeasureError):
        m.decode(np.array([1, 0] * 64))           # not +-1


# --- edges and sampling -----------------------------------------------------------------

def test_crossings_rising_and_falling_differ():
    t = np.linspace(0, 1, 1001)
    v = np.sin(2 * np.pi * t)           # rises through 0.5 at 1/12, falls at 5/12
    r = m.crossings(t, v, 0.5, +1)
    f = m.crossings(t, v, 0.5, -1)
    assert r == pytest.approx([1 / 12], abs=1e-4)
    assert f == pytest.approx([5 / 12], abs=1e-4)
    with pytest.raises(m.MeasureError):
        m.crossings(t, v, 0.5, 0)


def test_cycle_samples_reads_after_rising_edge():
    t = np.linspace(0, 10, 10001)
    clk = np.where((t % 1) < 0.5, 1.0, 0.0)       # rises at integers, falls at .5
    data = np.where((t % 1) < 0.5, 2.0, -2.0)     # +2 while clk high, -2 while low
    edges, s = m.cycle_samples(t, clk, data, 2.2, 0.5, 0.25)
    assert edges[0] == pytest.approx(3.0, abs=2e-3)        # first rise after 2.2
    assert np.all(s == 2.0)                                # read while high: a swapped edge gives -2
    with pytest.raises(m.MeasureError):
        m.cycle_samples(t, clk, data, 20.0, 0.5, 0.25)
    with pytest.raises(m.MeasureError):
        m.sample_at(t, data, [11.0])


def test_count_rises():
    assert m.count_rises([-1, 1, 1, -1, 1, -1]) == 2
    assert m.count_rises([1, 1, 1]) == 0
    assert m.count_rises([0, 1, 0, 1]) == 2
    with pytest.raises(m.MeasureError):
        m.count_rises([1])


# --- swing and clipping -----------------------------------------------------------------

def sweep(vk_neg, vk_pos, a0=3162.3, n=2001):
    vo = np.linspace(-1.1, 1.1, n)
    vk = np.where(vo >= 0, vk_pos, vk_neg)
    a = a0 / (1 + (vo / vk) ** 4)
    vx = np.concatenate([[0.0], np.cumsum(np.diff(vo) / a[1:])])
    return vo, vx


def expected_edge(vk, a0=3162.3):
    return vk * (a0 / 10 ** 2.5 - 1) ** 0.25


@pytest.mark.parametrize("vk_neg,vk_pos", [(0.45, 0.52), (0.52, 0.45)])
def test_gain_edges_known_curve_both_orders(vk_neg, vk_pos):
    vo, vx = sweep(vk_neg, vk_pos)
    eneg, epos = m.gain_edges(vo, vx, 50.0)
    assert eneg == pytest.approx(-expected_edge(vk_neg), abs=0.01)
    assert epos == pytest.approx(expected_edge(vk_pos), abs=0.01)
    # an inverting sweep (vx falling as vo rises) gives the same edges: the gain is a magnitude
    eneg2, epos2 = m.gain_edges(vo, -vx, 50.0)
    assert (eneg2, epos2) == pytest.approx((eneg, epos))


def test_gain_edges_fail_when_unknown():
    vo, vx = sweep(5.0, 5.0)             # never falls to 50 dB within the sweep
    with pytest.raises(m.MeasureError):
        m.gain_edges(vo, vx, 50.0)
    vo, vx = sweep(0.45, 0.45, a0=100.0)   # 40 dB at mid-swing
    with pytest.raises(m.MeasureError):
        m.gain_edges(vo, vx, 50.0)


def test_swing_margin_signs():
    assert m.swing_margin(-0.6, 0.7, [0.1, -0.5, 0.4]) == pytest.approx(0.1)   # 0.6-0.5
    assert m.swing_margin(-0.6, 0.7, [0.1, -0.2, 0.65]) == pytest.approx(0.05)  # 0.7-0.65
    assert m.swing_margin(-0.6, 0.7, [0.8]) == pytest.approx(-0.1)              # beyond: negative
    with pytest.raises(m.MeasureError):
        m.swing_margin(0.1, 0.7, [0.0])


def test_worst_both_orders():
    assert m.worst({"v1": 0.12, "v2": 0.05}, "min") == ("v2", 0.05)
    assert m.worst({"v2": 0.05, "v1": 0.12}, "min") == ("v2", 0.05)
    assert m.worst({"v1": 0.12, "v2": 0.05}, "max") == ("v1", 0.12)
    assert m.worst({"v2": 0.05, "v1": 0.12}, "max") == ("v1", 0.12)
    with pytest.raises(m.MeasureError):
        m.worst({}, "min")


# --- power ------------------------------------------------------------------------------

def test_mean_power_uneven_grid():
    t = np.array([0.0, 1.0, 1.5, 4.0, 10.0])
    i = np.array([1.0, 1.0, 3.0, 3.0, 3.0])      # current steps from 1 to 3 between 1 and 1.5
    v = np.full(5, 2.0)
    # over [0, 4]: energy 2*(1*1 + 0.5*2 + 2.5*3) = 19, mean 4.75 W
    assert m.mean_power(t, v, i, 0.0, 4.0) == pytest.approx(4.75)
    with pytest.raises(m.MeasureError):
        m.mean_power(t, v, i, 0.0, 11.0)


# --- reading files ----------------------------------------------------------------------

def test_read_wrdata_fails_on_bad_files(tmp_path):
    good = tmp_path / "good.dat"
    good.write_text("time a b\n0 1 2\n1 3 4\n2 5 6\n")
    d = m.read_wrdata(str(good), ["a", "b"])
    assert list(d["b"]) == [2, 4, 6]
    with pytest.raises(m.MeasureError):
        m.read_wrdata(str(tmp_path / "missing.dat"), ["a"])
    with pytest.raises(m.MeasureError):
        m.read_wrdata(str(good), ["c"])
    for name, text in [("bad", "time a\n0 1\n1 x\n2 3\n"), ("short", "time a\n0 1\n1\n2 3\n"),
                       ("nan", "time a\n0 1\n1 nan\n2 3\n")]:
        f = tmp_path / f"{name}.dat"
        f.write_text(text)
        with pytest.raises(m.MeasureError):
            m.read_wrdata(str(f), ["a"])


# --- the modulator bench's post-processing on synthetic records -------------------------

def test_mod_dc_figures_positive(cases):
    f = mod_dc.figures(*load(cases, "pos"))
    assert f["decoded_fs"] == pytest.approx(0.897, abs=0.01)
    assert f["err_pct"] < 1.0
    assert f["engages"] == 2             # cycles 105-106 and 140
    assert f["gs_cycles"] == 3
    assert f["decision_errors"] == 2     # cycles 3 and 144; 1 is inside the 5 mV band
    assert f["gross_errors"] == 1        # cycle 144 alone is against 50 mV or more
    # v1's common mode 30 mV off at rst's fall, v2's 15 mV the other way, both settled by the
    # window, which opens 15 cycles (5.9 time constants) later
    assert f["cm_step_mv"] == pytest.approx(30, abs=0.5)
    assert f["power_mw"] == pytest.approx(1.8 * 0.8, rel=0.01)
    assert f["edge_pos_mv"] == pytest.approx(1e3 * make_cases.edge(make_cases.VK_POS), abs=10)
    assert f["edge_neg_mv"] == pytest.approx(-1e3 * make_cases.edge(make_cases.VK_NEG), abs=10)
    assert f["edge1_pos_mv"] == pytest.approx(1e3 * make_cases.edge(make_cases.VK1_POS), abs=10)
    assert f["edge1_neg_mv"] == pytest.approx(-1e3 * make_cases.edge(make_cases.VK1_NEG), abs=10)
    # margin: the smaller of the two integrators' margins, each to its own ota's edges; here v2's
    assert f["swing_margin_mv"] == pytest.approx(expected_margin(cases, "pos", f), abs=0.01)
    assert f["swing_margin_mv"] == pytest.approx(f["edge_pos_mv"] - f["v2_peak_mv"], abs=0.01)


def expected_margin(cases, key, f):
    d = m.read_wrdata(cases[key], mod_dc.COLUMNS)
    fall, _ = m.cycles_after_reset(d["time"], d["rst"], d["phi2"], 0.9, mod_dc.RUN_CYCLES)
    run = d["time"] >= fall
    v1, v2 = 1e3 * d["v1d"][run], 1e3 * d["v2d"][run]
    return min(f["edge1_pos_mv"] - v1.max(), v1.min() - f["edge1_neg_mv"],
               f["edge_pos_mv"] - v2.max(), v2.min() - f["edge_neg_mv"])


def test_mod_dc_margin_takes_each_otas_own_edges(cases):
    # at -0.9 FS v1 (down to -461 mV) against the first ota's -156 mV edge is the smaller margin;
    # with the probes swapped v2 (-969 mV) meets that edge and the margin falls by about 500 mV
    sweeps = load(cases, "neg")
    f = mod_dc.figures(*sweeps)
    assert f["swing_margin_mv"] == pytest.approx(expected_margin(cases, "neg", f), abs=0.01)
    assert f["swing_margin_mv"] == pytest.approx(-f["v1_peak_mv"] - f["edge1_neg_mv"], abs=0.01)
    d, e, en, ep, f1, f1n, f1p = sweeps
    swapped = mod_dc.figures(d, f1, f1n, f1p, e, en, ep)["swing_margin_mv"]
    assert swapped < f["swing_margin_mv"] - 400




def test_mod_dc_figures_negative(cases):
    f = mod_dc.figures(*load(cases, "neg"))
    assert f["decoded_fs"] == pytest.approx(-0.903, abs=0.01)   # a swapped sign gives +0.9
    assert f["engages"] == 1                                     # high from the first cycle
    assert f["gs_cycles"] == 1
    assert f["decision_errors"] == 0
    assert f["gross_errors"] == 0


def test_mod_dc_edges_fail_on_a_moving_common_mode(cases):
    with pytest.raises(m.MeasureError, match="common mode"):
        mod_dc.figures(*load(cases, "pos", edge="edge_bowed"))


def test_decision_errors_known_counts():
    v = np.array([0.020, -0.030, 0.004, -0.004, 0.006, -0.050])
    right = np.array([1, -1, 1, -1, 1, -1])
    assert m.decision_errors(v, right) == 0
    # flipped inside the 5 mV band: not counted; flipped outside it: counted
    assert m.decision_errors(v, np.array([1, -1, -1, 1, 1, -1])) == 0
    assert m.decision_errors(v, np.array([-1, 1, 1, -1, -1, 1])) == 4
    # against the comparator's own threshold: with vos = 10 mV, 4 mV is a -1 decision
    assert m.decision_errors(v, right, vos=0.010) == 1
    assert m.decision_errors(v, np.array([1, -1, -1, -1, 1, -1]), vos=0.010) == 0


def test_decision_errors_rejects_bad_input():
    with pytest.raises(m.MeasureError):
        m.decision_errors(np.zeros(3), np.array([1, -1]))
    with pytest.raises(m.MeasureError):
        m.decision_errors(np.zeros(2), np.array([1, 0]))
    with pytest.raises(m.MeasureError):
        m.decision_errors(np.zeros(0), np.zeros(0))


def test_last_before():
    ev = np.array([1.0, 3.0, 5.0])
    assert list(m.last_before(ev, [1.5, 3.0, 9.0])) == [1.0, 1.0, 5.0]
    with pytest.raises(m.MeasureError):
        m.last_before(ev, [0.5])


def test_mod_dc_main_fails_without_data(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), PYTHONPATH=ROOT)
    r = subprocess.run([sys.executable, "-m", "estam.mod_dc"], cwd=ROOT, env=env,
                       capture_output=True, text=True)
    assert r.returncode != 0 and "error" in r.stderr and "=" not in r.stdout
    (tmp_path / "mod_dc.dat").write_text("time phi2\n0 0\n1 1\n2 0\n")
    r = subprocess.run([sys.executable, "-m", "estam.mod_dc"], cwd=ROOT, env=env,
                       capture_output=True, text=True)
    assert r.returncode != 0 and "no column" in r.stderr
    # a whole transient record but no edge sweep
    make_cases.record(str(tmp_path / "mod_dc.dat"), 0.5, 0)
    r = subprocess.run([sys.executable, "-m", "estam.mod_dc"], cwd=ROOT, env=env,
                       capture_output=True, text=True)
    assert r.returncode != 0 and "edge.dat" in r.stderr and "=" not in r.stdout
    # the coarse sweep but no windows
    make_cases.edge_record(str(tmp_path / "edge.dat"))
    (tmp_path / "edge_neg.dat").unlink()
    r = subprocess.run([sys.executable, "-m", "estam.mod_dc"], cwd=ROOT, env=env,
                       capture_output=True, text=True)
    assert r.returncode != 0 and "edge_neg.dat" in r.stderr and "=" not in r.stdout


def test_cycles_after_reset():
    t = np.linspace(0, 20, 20001)
    clk = np.where((t % 1) < 0.5, 1.0, 0.0)
    rst = np.where(t < 4.3, 1.0, 0.0)
    fall, e = m.cycles_after_reset(t, rst, clk, 0.5, 10)
    assert fall == pytest.approx(4.3, abs=2e-3)
    assert e[0] == pytest.approx(5.0, abs=2e-3) and e.size == 16   # rises at 5, 6, ..., 20
    with pytest.raises(m.MeasureError):
        m.cycles_after_reset(t, rst, clk, 0.5, 17)          # too few cycles
    with pytest.raises(m.MeasureError):
        m.cycles_after_reset(t, np.ones_like(t), clk, 0.5, 1)   # rst never fell


def swing_record(peak_a, peak_n, ncyc=252, pts=8, T=390.625e-9, vdd=1.8):
    t = np.arange(ncyc * pts) * (T / pts)
    ph = (t % T) / T
    phi2 = np.where((ph > 0.5) & (ph < 0.97), vdd, 0.0)
    rst = np.where(t < 5.25 * T, vdd, 0.0)
    wave = np.sin(2 * np.pi * t / (7.3 * T))
    gsa = np.where(np.floor(t / T) % 50 == 0, vdd, 0.0)        # a gain-state pulse every 50 cycles
    return {"time": t, "phi2": phi2, "rst": rst, "vddp": np.full_like(t, vdd),
            "gsa": gsa, "gsn": np.zeros_like(t), "v2a": peak_a * wave, "v2n": peak_n * wave,
            "bsa": np.where(wave > 0, vdd, 0.0), "bsn": np.where(wave > 0.3, vdd, 0.0)}


@pytest.mark.parametrize("pa,pn,cut", [(0.4, 0.8, 50.0), (0.6, 0.5, -20.0)])
def test_mod_swing_cut_both_orders(pa, pn, cut):
    from estam import mod_swing
    f = mod_swing.figures(swing_record(pa, pn))
    assert f["cut_pct"] == pytest.approx(cut, abs=0.5)
    assert f["peak_adapt_mv"] == pytest.approx(1e3 * pa, rel=0.01)
    assert f["engages"] >= 2 and f["fixed_engages"] == 0
    # the two bitstreams differ where 0 < wave <= 0.3: a known count, from the same samples
    assert f["bits_differ"] > 0


def test_mod_swing_identical_bits():
    from estam import mod_swing
    d = swing_record(0.4, 0.8)
    d["bsn"] = d["bsa"].copy()
    assert mod_swing.figures(d)["bits_differ"] == 0
