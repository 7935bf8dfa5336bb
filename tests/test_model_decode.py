"""Tests of the decodes (model/decode.py): the triangular window, and the residue-corrected
decode of design review R27 on the ideal loop, where it must return the input."""
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import Params, simulate                       # noqa: E402
from model import decode as dc                           # noqa: E402
from model.figures import dc_record                      # noqa: E402

IDEAL = Params.ideal()
# 0.89-0.91 FS in steps that avoid exact fractions (short patterns understate the spread)
INPUTS = np.linspace(0.89, 0.91, 41) + 1.3e-5


def test_triangular_known_values():
    assert dc.WEIGHTS.sum() == dc.WEIGHT_SUM == 4160
    assert dc.triangular(np.ones(128)) == 1.0
    assert dc.triangular(-np.ones(128)) == -1.0
    b = -np.ones(128)
    b[0] = 1                                     # weight 1 at the ends, 64 in the middle
    assert dc.triangular(b) == pytest.approx(-1 + 2 / 4160)
    b = -np.ones(128)
    b[64] = 1
    assert dc.triangular(b) == pytest.approx(-1 + 2 * 64 / 4160)
    rec = np.concatenate([-np.ones(10), np.ones(128), -np.ones(5)])
    assert dc.triangular(rec, start=10) == 1.0
    assert dc.triangular(rec, start=9) == pytest.approx(1 - 2 / 4160)


@pytest.mark.parametrize("vos, spread", [(0.0, 0.003), (-1e-4, 0.007)])
def test_residue_decode_returns_the_input_on_the_ideal_loop(vos, spread):
    # vos < 0 makes the first decision from reset +1, as R27's loop did (its spread is
    # -0.52..+0.62% FS from cycle 10); vos = 0 makes it -1 (v2 = 0 is not above it)
    p = IDEAL.replace(vos_v=vos, vos_after_neg_v=vos, vos_after_pos_v=vos)
    worst_cor, raw = 0.0, {10: [], 15: [], 20: []}
    for u in INPUTS:
        r = dc_record(p, u, 0, cycles=150)
        for start in raw:
            cor = dc.residue_corrected_at(r.bits, r.x1, start)
            worst_cor = max(worst_cor, abs(cor - u))
            raw[start].append(dc.triangular(r.bits, start) - u)
    assert worst_cor < 1e-4                      # 0.01% FS
    # the raw decode alone is not
    for start, err in raw.items():
        assert max(err) - min(err) > spread, start
        assert max(abs(e) for e in err) > 0.0035, start


def test_residue_decode_on_a_hand_record():
    # x1[n+1] = x1[n] + (u - y[n]) / 2 for any bits: the decode gives u back
    rng = np.random.default_rng(5)
    y = rng.choice([-1, 1], 128)
    u = 0.123
    x1 = np.concatenate([[0.7], 0.7 + np.cumsum((u - y) / 2)])
    assert dc.residue_corrected(y, x1) == pytest.approx(u, abs=1e-12)
    # one index off either way breaks it
    assert abs(dc.residue_corrected(y, np.roll(x1, 1)) - u) > 1e-3
    assert abs((np.dot(dc.WEIGHTS, y) + 2 * (x1[64:128].sum() - x1[:64].sum())) / 4160 - u) > 1e-3


@pytest.mark.parametrize("fsr", [0, 1])
def test_residue_decode_with_adaptation_and_both_ranges(fsr):
    for u in (-0.9037, 0.4513, 0.8991):
        r = simulate(IDEAL, u, fsr, cycles=150)
        assert dc.residue_corrected_at(r.bits, r.x1, 12) == pytest.approx(u, abs=1e-9)


@pytest.mark.parametrize("bits, x1", [
    (np.ones(127), np.zeros(129)),
    (np.ones(128), np.zeros(128)),
    (np.ones(128), np.zeros(130)),
    (np.concatenate([np.ones(127), [0]]), np.zeros(129)),
    (np.concatenate([np.ones(127), [2]]), np.zeros(129)),
    (np.ones(128), np.concatenate([np.zeros(128), [np.nan]])),
    (np.ones(128), np.concatenate([np.zeros(128), [np.inf]])),
    (np.ones((2, 64)), np.zeros(129)),
])
def test_residue_decode_rejects_bad_input(bits, x1):
    with pytest.raises(dc.DecodeError):
        dc.residue_corrected(bits, x1)


def test_windows_that_do_not_fit_stop():
    with pytest.raises(dc.DecodeError):
        dc.triangular(np.ones(150), start=23)
    with pytest.raises(dc.DecodeError):
        dc.triangular(np.ones(150), start=-1)
    with pytest.raises(dc.DecodeError):
        dc.residue_corrected_at(np.ones(150), np.zeros(150), 22)
    with pytest.raises(dc.DecodeError):
        dc.triangular(np.concatenate([np.ones(127), [0.5]]))
