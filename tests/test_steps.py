"""Tests of the step fit (estam/measure.py step_fit, estam/steps.py)."""
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "tests", "cases"))

from estam import measure as m          # noqa: E402
from estam import mod_dc, steps          # noqa: E402
import make_cases                       # noqa: E402


def loop(a0, a1, a2, n=200, noise=0.0, seed=3):
    rng = np.random.default_rng(seed)
    b = np.where(rng.random(n) > 0.5, 1.0, -1.0)
    v = np.zeros(n)
    for k in range(n - 1):
        v[k + 1] = v[k] + a0 + a1 * b[k + 1] + a2 * v[k] + noise * rng.standard_normal()
    return v, b


def terms(v, b):
    return {"a0": np.ones(v.size - 1), "a1": b[1:], "a2": v[:-1]}


def test_step_fit_known_coefficients():
    v, b = loop(0.0713, -0.1425, -3.5e-4)
    c, rms = m.step_fit(v, terms(v, b))
    assert c["a0"] == pytest.approx(0.0713, abs=1e-12)
    assert c["a1"] == pytest.approx(-0.1425, abs=1e-12)
    assert c["a2"] == pytest.approx(-3.5e-4, abs=1e-12)
    assert rms < 1e-12


def test_step_fit_residual_is_the_noise():
    v, b = loop(0.0713, -0.1425, -3.5e-4, n=2000, noise=1e-4)
    _, rms = m.step_fit(v, terms(v, b))
    assert rms == pytest.approx(1e-4, rel=0.1)


def test_step_fit_fails_when_it_cannot_judge():
    v, b = loop(0.05, -0.14, 0.0)
    with pytest.raises(m.MeasureError):
        m.step_fit(v[:6], terms(v[:6], b[:6]))
    bad = v.copy()
    bad[10] = np.nan
    with pytest.raises(m.MeasureError):
        m.step_fit(bad, terms(bad, b))
    with pytest.raises(m.MeasureError):
        m.step_fit(v, {"a0": np.ones(v.size - 1), "twice": 2 * np.ones(v.size - 1)})
    with pytest.raises(m.MeasureError):
        m.step_fit(v, {"a0": np.ones(v.size - 2)})


@pytest.fixture(scope="module")
def cases():
    make_cases.main()
    here = os.path.join(ROOT, "tests", "cases")
    return {k: os.path.join(here, f"mod_dc_{k}.dat") for k in ("pos", "neg")}


def test_steps_of_an_ideal_loop_show_its_input(cases):
    f = steps.fit(m.read_wrdata(cases["neg"], mod_dc.COLUMNS))
    assert f["input_seen_fs"] == pytest.approx(-0.903, abs=1e-9)
    assert f["v1_residual_uv"] < 1e-3


def test_steps_see_bits_that_did_not_reach_the_integrator(cases):
    # the positive record's bits are flipped on two cycles that its v1 never saw
    f = steps.fit(m.read_wrdata(cases["pos"], mod_dc.COLUMNS))
    assert f["input_seen_fs"] > 0
    assert f["v1_residual_uv"] > 1e4


def test_steps_command_fails_on_a_missing_file(tmp_path):
    r = subprocess.run([sys.executable, "-m", "estam.steps", str(tmp_path / "none.dat")],
                       cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 1 and "error" in r.stderr
    r = subprocess.run([sys.executable, "-m", "estam.steps"], cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 2
