"""Tests of the model's comparator and detector bench (estam/model_comp.py) without ngspice.

Synthetic records shaped like those benches/model_comp.sp and benches/model_det.sp write: the
bench's own held v2 sequence with a known threshold for each kind of test, and the window's ramps
with known engage and release levels on each side. Unequal values are given in both orders;
missing, garbled and unjudgeable inputs fail.
"""
import json
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from estam import comp_kick as ck      # noqa: E402
from estam import det_mc as dm         # noqa: E402
from estam import int2_ac              # noqa: E402
from estam import measure as m         # noqa: E402
from estam import model_comp as mc     # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "model_comp")
T = mc.PERIOD
VDD = 1.8
RISE = 1e-9
DELAY = 0.6e-9                         # p1 at half supply to the latch's split


def ramp(t, at, lo, hi):
    return lo + (hi - lo) * np.clip((t - at) / RISE, 0, 1)


def comp_record(path, thr, sched=None, no_split=None, drop=None):
    """A record of the comparator deck; thr: kind -> threshold (V), others decide on the sign."""
    sched = mc.schedule() if sched is None else sched
    n = len(sched)
    fine = [mc.T0 + c * T + np.arange(-1e-9, 4e-9, 0.1e-9) for c in range(n)]
    t = np.unique(np.concatenate([np.arange(0, mc.T0 + n * T, 5e-9), *fine]))
    cols = {k: np.zeros_like(t) for k in mc.COMP_COLUMNS}
    cols["vddp"][:] = VDD
    for c, (v, k) in enumerate(sched):
        tc = mc.T0 + c * T
        on = (t >= tc - T / 4) & (t < tc + 3 * T / 4)
        cols["v2d"][on] = v
        cols["kind"][on] = k
        cols["p1"] += ramp(t, tc, 0, VDD) - ramp(t, tc + 185e-9, 0, VDD)
        cols["phi2"] += ramp(t, tc + T / 2, 0, VDD) - ramp(t, tc + T / 2 + 185e-9, 0, VDD)
        bit = 1 if v > thr.get(k, 0.0) else -1
        t_dec = tc + RISE / 2 + DELAY
        if c != no_split:
            cols["lat"] += bit * (ramp(t, t_dec - RISE / 2, 0, VDD) - ramp(t, tc + 185e-9, 0, VDD))
        level = VDD if bit > 0 else 0.0
        cols["dbit"] = np.where(t >= t_dec, level, cols["dbit"]) if c else np.full_like(t, level)
    names = [k for k in mc.COMP_COLUMNS if k != drop]
    np.savetxt(path, np.column_stack([t] + [cols[k] for k in names]), fmt="%.10e",
               header=" ".join(["time"] + names), comments=" ")
    return str(path)


def comp(path):
    return mc.comparator(m.read_wrdata(path, mc.COMP_COLUMNS))[0]


NEG, POS, UP, DOWN = (ck.KINDS[k] for k in ("after_neg", "after_pos", "up", "down"))


# --- the comparator's thresholds ----------------------------------------------------------

def test_thresholds_known(tmp_path):
    # midway between staircase inputs: after -400 mV between 1.2 and 1.6 mV, after +400 mV
    # between -0.8 and -0.4 mV; static between 0.4 (up) and 0.6 mV (down)
    p = comp_record(tmp_path / "a.dat", {NEG: 1.4e-3, POS: -0.6e-3, UP: 0.5e-3, DOWN: 0.5e-3})
    f = comp(p)
    assert f["vos_after_neg_mv"] == pytest.approx(1.4, abs=1e-6)
    assert f["vos_after_pos_mv"] == pytest.approx(-0.6, abs=1e-6)
    assert f["vos_mv"] == pytest.approx(0.5, abs=1e-6)


def test_thresholds_swapped(tmp_path):
    p = comp_record(tmp_path / "b.dat", {NEG: -0.6e-3, POS: 1.4e-3, UP: -1.5e-3, DOWN: -1.5e-3})
    f = comp(p)
    assert f["vos_after_neg_mv"] == pytest.approx(-0.6, abs=1e-6)
    assert f["vos_after_pos_mv"] == pytest.approx(1.4, abs=1e-6)
    assert f["vos_mv"] == pytest.approx(-1.5, abs=1e-6)


def test_static_from_both_staircases(tmp_path):
    # up flips between 0.4 and 0.8 mV, down between -0.2 and 0.2 mV: the flip that leaves
    # fewest on the wrong side lies between them
    p = comp_record(tmp_path / "c.dat", {UP: 0.7e-3, DOWN: 0.0})
    out, notes = mc.comparator(m.read_wrdata(p, mc.COMP_COLUMNS))
    assert 0.0 < out["vos_mv"] < 0.7
    assert any(n.startswith("vos_mv:") and "41 tests" in n for n in notes)


def test_undecided_fails(tmp_path):
    c = [i for i, s in enumerate(mc.schedule()) if s[1] == POS][4]
    p = comp_record(tmp_path / "d.dat", {}, no_split=c)
    with pytest.raises(m.MeasureError, match="undecided"):
        comp(p)


def test_flip_outside_fails(tmp_path):
    p = comp_record(tmp_path / "e.dat", {POS: 6e-3})
    with pytest.raises(m.MeasureError, match="vos_after_pos_mv"):
        comp(p)


def test_full_scale_missing_fails(tmp_path):
    sched = [(0.1, k) if k == 0 and abs(v) == mc.FULL else (v, k) for v, k in mc.schedule()]
    with pytest.raises(m.MeasureError, match="full-scale"):
        comp(comp_record(tmp_path / "f.dat", {}, sched=sched))


@pytest.mark.parametrize("case", ["missing", "column", "garbled"])
def test_record_fails(tmp_path, case):
    p = tmp_path / "g.dat"
    if case == "column":
        comp_record(p, {}, drop="lat")
    elif case == "garbled":
        p = os.path.join(CASES, "garbled.dat")
    with pytest.raises(m.MeasureError):
        comp(p)


def test_threshold_gap():
    v = np.array([-1.0, -0.6, -0.2, 0.6, 1.0]) * 1e-3
    b = np.array([-1, -1, -1, 1, 1])
    with pytest.raises(m.MeasureError, match="apart"):
        mc.threshold(v, b)
    f, wrong, (lo, hi) = mc.threshold(np.array([-0.6, -0.2, 0.2, 0.6]) * 1e-3, [-1, -1, 1, 1])
    assert (f, wrong) == (pytest.approx(0.0), 0)
    assert (lo, hi) == (pytest.approx(-0.2e-3), pytest.approx(0.2e-3))


def test_threshold_in_scatter():
    # one +1 at -0.6 mV and one -1 at +0.2 mV: the flip point goes to 0.4 mV (1 wrong), the
    # threshold stays where as many inputs lie above it as were decided +1 (2 wrong)
    v = np.array([-1.0, -0.6, -0.2, 0.2, 0.6, 1.0]) * 1e-3
    b = [-1, 1, -1, -1, 1, 1]
    assert ck.flip_point(v, b)[0] == pytest.approx(0.4e-3)
    f, wrong, (lo, hi) = mc.threshold(v[::-1], b[::-1])
    assert (f, wrong) == (pytest.approx(0.0, abs=1e-12), 2)
    assert (lo, hi) == (pytest.approx(-0.2e-3), pytest.approx(0.2e-3))
    with pytest.raises(m.MeasureError):
        mc.threshold(v, [-1] * 6)


# --- the held v2 sequence -------------------------------------------------------------------

def test_schedule_tests_follow_full_scale():
    s = mc.schedule()
    for i, (v, k) in enumerate(s):
        if k == NEG:
            assert s[i - 1] == (-mc.FULL, 0)
        if k == POS:
            assert s[i - 1] == (mc.FULL, 0)
    kinds = [k for _, k in s]
    assert kinds.count(NEG) == kinds.count(POS) == len(mc.DYNAMIC)
    assert kinds.count(UP) + kinds.count(DOWN) == len(mc.UP) + len(mc.DOWN)
    assert kinds[:mc.RST_CYCLES] == [-1] * mc.RST_CYCLES


def test_drive_reaches_the_held_values():
    # the fitted step, run forward from rst's residue with drive's v1 and bits, lands on every
    # held value; a full-scale v2 gets the bit of its own sign
    s = mc.schedule()
    v1, bits = mc.drive(s, 1.0)
    h = mc.RST_LEFT
    for c in range(mc.RST_CYCLES, len(s) - 1):
        if c > mc.RST_CYCLES:
            assert h == pytest.approx(s[c][0], abs=1e-12)
        if abs(s[c][0]) == mc.FULL:
            assert bits[c] == np.sign(s[c][0])
        h += mc.A_V1 * v1[c] - mc.B_BIT * bits[c] + mc.B_PREV * bits[c - 1] - mc.LEAK * h
    assert max(abs(x) for x in v1) < 0.8


def test_deck_fields_filled():
    f = mc.sources(mc.schedule(), 1.0)
    text = int2_ac.deck(open(mc.COMP_TEMPLATE).read(),
                        {**f, "header": "h.spice", "netlist": "n.spice", "root": ROOT})
    assert "@" not in text
    # times rise in every pwl list, the bit set 5 ns after p1
    for key in ("v1p", "v1n", "bit", "bitb", "kind"):
        words = f[key].replace("+", " ").split()
        times = [0.0] + [float(w[:-1]) for w in words[2::2]]
        assert all(b > a for a, b in zip(times, times[1:])), key
    assert f["bit"].split()[2] == "1395.6250n"
    with pytest.raises(int2_ac.BenchError):
        int2_ac.deck(open(mc.DET_TEMPLATE).read(), {"header": "h.spice"})


# --- the detector -----------------------------------------------------------------------------

def det_record(path, vh=(0.42, 0.41), vl=(0.10, 0.095), glitch=None, late=False):
    """The window's ramps with near crossing at the given engage (vh) and release (vl) levels of
    v2 > 0 and v2 < 0 (V); glitch: a time where near pulses; late: near stays high after the
    last release."""
    t = np.arange(0, 253e-6 + 1e-12, 20e-9)
    ramp_pts = [(0, 0), (2e-6, 0), (62e-6, 0.6), (65e-6, 0.6), (125e-6, 0), (128e-6, 0),
                (188e-6, -0.6), (191e-6, -0.6), (251e-6, 0), (253e-6, 0)]
    v2 = np.interp(t, *zip(*ramp_pts))
    lg = (t > 63e-6) & (t < 126e-6) | (t > 189e-6)
    near = np.zeros_like(t)
    pos = v2 > 0
    level = np.where(pos, np.where(lg, vl[0], vh[0]), np.where(lg, vl[1], vh[1]))
    near = np.where(np.abs(v2) > level, VDD, 0.0)
    if glitch is not None:
        near = np.where(np.abs(t - glitch) < 30e-9, VDD - near, near)
    if late:
        near = np.where(t > 251e-6, VDD, near)
    np.savetxt(path, np.column_stack([t, near, v2, np.full_like(t, VDD)]), fmt="%.10e",
               header="time near v2d vddw", comments=" ")
    return m.read_wrdata(path, mc.DET_COLUMNS)


@pytest.mark.parametrize("vh,vl", [((0.42, 0.41), (0.10, 0.095)), ((0.41, 0.42), (0.095, 0.10))])
def test_levels_known(tmp_path, vh, vl):
    f = mc.detector(det_record(tmp_path / "w.dat", vh, vl))
    # a 20 ns grid on 10 mV/us: within 0.2 mV
    assert f["vh_pos_mv"] == pytest.approx(1e3 * vh[0], abs=0.2)
    assert f["vh_neg_mv"] == pytest.approx(1e3 * vh[1], abs=0.2)
    assert f["vl_pos_mv"] == pytest.approx(1e3 * vl[0], abs=0.2)
    assert f["vl_neg_mv"] == pytest.approx(1e3 * vl[1], abs=0.2)
    assert list(f) == list(mc.DET_KEYS)


@pytest.mark.parametrize("side", [0, 1])
def test_release_too_high_fails(tmp_path, side):
    vl = [0.10, 0.10]
    vl[side] = 0.145                                   # 3 VL = 435 mV against VH 420 or 410
    with pytest.raises(m.MeasureError, match="< 0" if side else "> 0"):
        mc.detector(det_record(tmp_path / "x.dat", vl=tuple(vl)))


@pytest.mark.parametrize("kw", [{"glitch": 30e-6}, {"late": True}, {"vh": (0.7, 0.41)}])
def test_window_unclean_fails(tmp_path, kw):
    with pytest.raises(m.MeasureError, match="window"):
        dm.window_levels(det_record(tmp_path / "y.dat", **kw))


# --- the command ------------------------------------------------------------------------------

def test_measure_missing_input_fails(tmp_path):
    with pytest.raises(int2_ac.BenchError, match="no file"):
        mc.measure(tmp_path, tmp_path / "none.spice", os.path.join(CASES, "header.spice"))


def run_main(env):
    e = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    return subprocess.run([sys.executable, "-m", "estam.model_comp"], cwd=ROOT, env={**e, **env},
                          capture_output=True, text=True)


def test_main_fails_without_environment(tmp_path):
    res = run_main({"SIGNOFF_DIR": str(tmp_path)})
    assert res.returncode != 0
    assert res.stdout == ""
    assert "SIGNOFF_HEADER is not set" in res.stderr
    assert not (tmp_path / "model_comp.json").exists()


def test_main_fails_on_missing_netlist(tmp_path):
    res = run_main({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": os.path.join(CASES, "header.spice"),
                    "SIGNOFF_NETLIST": str(tmp_path / "none.spice")})
    assert res.returncode != 0 and res.stdout == ""
    assert "no file" in res.stderr


def test_main_prints_and_writes_json(tmp_path, monkeypatch, capsys):
    out = {"comparator": {"vos_mv": -0.3, "vos_after_neg_mv": -1.1, "vos_after_pos_mv": 0.8},
           "detector": {"vh_pos_mv": 425.0, "vh_neg_mv": 426.0, "vl_pos_mv": 93.0, "vl_neg_mv": 92.5}}
    seen = []
    monkeypatch.setattr(mc, "measure", lambda *a: seen.append(a) or out)
    for k, v in {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n"}.items():
        monkeypatch.setenv(k, v)
    assert mc.main() == 0
    assert seen == [(str(tmp_path), "h", "n")]
    assert json.loads((tmp_path / "model_comp.json").read_text()) == out
    lines = dict(ln.split(" = ") for ln in capsys.readouterr().out.splitlines())
    assert float(lines["vos_after_neg_mv"]) == -1.1 and float(lines["vl_neg_mv"]) == 92.5
    assert len(lines) == 7
