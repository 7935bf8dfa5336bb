"""Tests of the detector mismatch bench's post script (estam/det_mc.py).

Synthetic records shaped like the one benches/det_mc.sp writes: a DC sweep of the OTA whose
incremental gain is A(vo) = A0 / (1 + (vo / vk)^4), with vk differing between the sides, so that
the 50 dB edges are known in closed form, vo = vk (A0 / 316.23 - 1)^(1/4). Each known answer is
tight enough to catch a factor of 2, a swapped sign or a swapped side; the margin's worst side is
tried in both orders; missing, garbled and unjudgeable inputs fail. The records are written to
tests/cases/det_mc*.dat (ignored by git).
"""
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from estam import det_mc               # noqa: E402
from estam import measure as m         # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
A0 = 1175.0                            # 61.4 dB at mid-swing, as the OTA at tt
LIMIT = 10 ** (50 / 20)
TOL_MV = 8.0                           # 10 mV sweep steps; every wrong answer below is 30 mV off or more


def edge_mv(vk):
    return 1e3 * vk * (A0 / LIMIT - 1) ** 0.25


def write_record(name, vk_neg, vk_pos, vh_pos, vh_neg, offset=2e-3, cm=None, step=0.01,
                 span=1.25):
    """A record as the deck writes it: scale v-sweep, then vo, vx, voc, vhpos, vhneg."""
    vo = np.arange(-span, span + step / 2, step)
    vk = np.where(vo >= 0, vk_pos, vk_neg)
    a = A0 / (1 + (vo / vk) ** 4)
    vx = np.concatenate([[0.0], np.cumsum(np.diff(vo) / a[1:])]) + offset
    vd = vo / 100 + offset
    voc = np.full(vo.shape, 0.8) if cm is None else cm(vo)
    path = os.path.join(CASES, name)
    with open(path, "w") as f:
        f.write(" v-sweep vo vx voc vhpos vhneg\n")
        for row in zip(vd, vo, vx, voc):
            f.write(" ".join(f"{x:.10e}" for x in row) + f" {vh_pos:.6e} {vh_neg:.6e}\n")
    return path


def figures_of(path):
    return det_mc.figures(m.read_wrdata(path, det_mc.COLUMNS))


# --- known answers, worst side in both orders --------------------------------------------

@pytest.mark.parametrize("vk_neg,vk_pos,vh_pos,vh_neg,side", [
    (0.55, 0.65, 430.0, 400.0, "neg"),     # edges 706 / 834 mV: the negative side is worse
    (0.65, 0.55, 430.0, 400.0, "pos"),     # edges swapped: the positive side is worse
    (0.55, 0.65, 400.0, 430.0, "neg"),     # engage levels swapped as well
    (0.65, 0.55, 400.0, 430.0, "pos"),
])
def test_figures_known_answer(vk_neg, vk_pos, vh_pos, vh_neg, side):
    f = figures_of(write_record("det_mc_known.dat", vk_neg, vk_pos, vh_pos, vh_neg))
    # edges as positive magnitudes, each on its own side
    assert f["edge_neg_mv"] == pytest.approx(edge_mv(vk_neg), abs=TOL_MV)
    assert f["edge_pos_mv"] == pytest.approx(edge_mv(vk_pos), abs=TOL_MV)
    margin_pos = edge_mv(vk_pos) - vh_pos
    margin_neg = edge_mv(vk_neg) - vh_neg
    want = margin_pos if side == "pos" else margin_neg
    assert want == min(margin_pos, margin_neg)
    assert f["clip_margin_mv"] == pytest.approx(want, abs=TOL_MV)


def test_margin_pairs_each_edge_with_its_own_side():
    # equal edges (780 mV): the margin follows the larger engage level, on either side
    f = figures_of(write_record("det_mc_side.dat", 0.6077, 0.6077, 470.0, 420.0))
    assert f["clip_margin_mv"] == pytest.approx(edge_mv(0.6077) - 470.0, abs=TOL_MV)
    f = figures_of(write_record("det_mc_side.dat", 0.6077, 0.6077, 420.0, 470.0))
    assert f["clip_margin_mv"] == pytest.approx(edge_mv(0.6077) - 470.0, abs=TOL_MV)


def test_negative_margin_is_kept():
    # engage level beyond the edge: the margin is negative, not its magnitude
    f = figures_of(write_record("det_mc_beyond.dat", 0.40, 0.65, 430.0, 600.0))
    assert f["clip_margin_mv"] == pytest.approx(edge_mv(0.40) - 600.0, abs=TOL_MV)
    assert f["clip_margin_mv"] < -40


def test_common_mode_drift_outside_the_edges_is_allowed():
    # the output CM runs away only where the OTA has clipped
    cm = lambda vo: 0.8 + 0.2 * np.maximum(np.abs(vo) - 1.0, 0.0) / 0.25   # noqa: E731
    f = figures_of(write_record("det_mc_cm.dat", 0.55, 0.65, 430.0, 400.0, cm=cm))
    assert f["clip_margin_mv"] == pytest.approx(edge_mv(0.55) - 400.0, abs=TOL_MV)


# --- inputs it cannot judge --------------------------------------------------------------

def test_fails_on_common_mode_drift_inside_the_edges():
    cm = lambda vo: 0.8 + 0.1 * vo       # noqa: E731  (70 mV at the negative edge)
    with pytest.raises(m.MeasureError, match="common mode"):
        figures_of(write_record("det_mc_cmbad.dat", 0.55, 0.65, 430.0, 400.0, cm=cm))


def test_fails_when_the_sweep_misses_an_edge():
    # the sweep stops at +-0.75 V, inside the positive edge (834 mV)
    with pytest.raises(m.MeasureError, match="never fell"):
        figures_of(write_record("det_mc_short.dat", 0.55, 0.65, 430.0, 400.0, span=0.75))


def test_fails_on_bad_engage_levels():
    with pytest.raises(m.MeasureError):
        figures_of(write_record("det_mc_vh0.dat", 0.55, 0.65, 0.0, 400.0))
    with pytest.raises(m.MeasureError):
        figures_of(write_record("det_mc_vhneg.dat", 0.55, 0.65, 430.0, -400.0))
    path = write_record("det_mc_vhvar.dat", 0.55, 0.65, 430.0, 400.0)
    with open(path) as f:
        lines = f.read().splitlines()
    lines[5] = " ".join(lines[5].split()[:-1] + ["4.1e+02"])
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")
    with pytest.raises(m.MeasureError, match="differs"):
        figures_of(path)


# --- the script as signoff runs it --------------------------------------------------------

def run_post(signoff_dir):
    env = dict(os.environ, PYTHONPATH=ROOT)
    env.pop("SIGNOFF_DIR", None)
    if signoff_dir is not None:
        env["SIGNOFF_DIR"] = signoff_dir
    return subprocess.run([sys.executable, "-m", "estam.det_mc"], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def test_main_prints_the_figures():
    write_record("det_mc.dat", 0.55, 0.65, 430.0, 400.0)
    r = run_post(CASES)
    assert r.returncode == 0, r.stderr
    out = dict(ln.split(" = ") for ln in r.stdout.splitlines())
    assert set(out) == {"edge_neg_mv", "edge_pos_mv", "clip_margin_mv"}
    assert float(out["edge_neg_mv"]) == pytest.approx(edge_mv(0.55), abs=TOL_MV)
    assert float(out["edge_pos_mv"]) == pytest.approx(edge_mv(0.65), abs=TOL_MV)
    assert float(out["clip_margin_mv"]) == pytest.approx(edge_mv(0.55) - 400.0, abs=TOL_MV)


def test_main_fails_on_missing_or_garbled_data():
    # no SIGNOFF_DIR, a folder without the file, a garbled number, a missing column
    for signoff_dir in (None, os.path.join(CASES, "no_such_run")):
        r = run_post(signoff_dir)
        assert r.returncode != 0 and "error" in r.stderr and "=" not in r.stdout
    path = write_record("det_mc.dat", 0.55, 0.65, 430.0, 400.0)
    with open(path) as f:
        lines = f.read().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")
    r = run_post(CASES)
    assert r.returncode != 0 and "not a number" in r.stderr and "=" not in r.stdout
    with open(path, "w") as f:
        f.write(" v-sweep vo vx voc vhpos\n0 0 0 0.8 430\n1 1 0 0.8 430\n2 2 0 0.8 430\n")
    r = run_post(CASES)
    assert r.returncode != 0 and "no column" in r.stderr and "=" not in r.stdout
    os.remove(path)
    r = run_post(CASES)
    assert r.returncode != 0 and "cannot read" in r.stderr and "=" not in r.stdout
