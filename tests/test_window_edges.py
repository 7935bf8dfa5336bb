"""Tests of estam.measure.window_edges: the 50 dB edges from a coarse sweep and a fine window
about each edge.

Synthetic sweeps of an OTA with A(vo) = A0 / (1 + (vo / vk)^4), vk differing between the sides,
so that the edges are known in closed form, vo = vk (A0 / 316.23 - 1)^(1/4): 779 mV (vk 0.45) and
901 mV (vk 0.52), 122 mV apart, so a swapped side is caught by a 15 mV tolerance. The windows hold
the samples of a full fine sweep, so window_edges must give gain_edges' answer on that sweep.
"""
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from estam import measure as m          # noqa: E402

A0 = 3162.3                             # 70 dB at mid-swing
STEP = 0.02                             # fine sweep, V of vo a sample, as the deck's 200 uV at 100x
COARSE = 15                             # coarse sweep: every 15th fine sample (300 mV)
HALF = 8                                # a window: 17 fine samples


def expected(vk, a0=A0):
    return vk * (a0 / 10 ** 2.5 - 1) ** 0.25


def fine(vk_neg, vk_pos, a0=A0, notch=None, cm_bow=0.0):
    vo = np.round(np.arange(-1.2, 1.2 + STEP / 2, STEP), 9)
    vk = np.where(vo >= 0, vk_pos, vk_neg)
    a = a0 / (1 + (vo / vk) ** 4)
    if notch is not None:                # a gain dip to 30 dB, 60 mV wide, at vo = notch
        a = np.where(np.abs(vo - notch) < 0.03, 31.6, a)
    vx = np.concatenate([[0.0], np.cumsum(np.diff(vo) / a[1:])])
    voc = 0.8 + cm_bow * (vo / 1.2) ** 2
    return vo, vx, voc


def split(f, edges, shift=(0, 0)):
    """The coarse sweep and the two windows, each centred on the fine sample nearest its edge
    (moved by shift samples)."""
    vo, vx, voc = f
    coarse = tuple(x[::COARSE] for x in f)
    wins = []
    for e, s in zip(edges, shift):
        c = int(np.argmin(np.abs(vo - e))) + s
        sl = slice(max(c - HALF, 0), c + HALF + 1)
        wins.append((vo[sl], vx[sl], voc[sl]))
    return coarse, wins[0], wins[1]


@pytest.mark.parametrize("vk_neg,vk_pos", [(0.45, 0.52), (0.52, 0.45)])
def test_known_edges_both_orders(vk_neg, vk_pos):
    f = fine(vk_neg, vk_pos)
    full = m.gain_edges(f[0], f[1], 50.0)
    eneg, epos = m.window_edges(*split(f, full), 50.0)
    assert (eneg, epos) == pytest.approx(full, abs=1e-9)      # the same samples, the same fits
    assert eneg == pytest.approx(-expected(vk_neg), abs=0.015)
    assert epos == pytest.approx(expected(vk_pos), abs=0.015)
    # an inverting sweep (vx falling as vo rises): the gain is a magnitude
    g = (f[0], -f[1], f[2])
    assert m.window_edges(*split(g, full), 50.0) == pytest.approx((eneg, epos), abs=1e-9)


@pytest.mark.parametrize("shift", [(-2, 2), (2, -2), (0, 0)])
def test_edges_do_not_depend_on_where_the_window_sits(shift):
    f = fine(0.45, 0.52)
    full = m.gain_edges(f[0], f[1], 50.0)
    assert m.window_edges(*split(f, full, shift), 50.0) == pytest.approx(full, abs=1e-9)


def test_fails_on_swapped_windows():
    f = fine(0.45, 0.52)
    coarse, neg, pos = split(f, m.gain_edges(f[0], f[1], 50.0))
    with pytest.raises(m.MeasureError, match="side"):
        m.window_edges(coarse, pos, neg, 50.0)


@pytest.mark.parametrize("shift,match", [
    ((0, 8), "starts beyond"),           # positive window moved out: its inner end is past the edge
    ((-8, 0), "starts beyond"),
    ((0, -7), "never fell"),             # moved in: it ends before the edge
    ((7, 0), "never fell"),
])
def test_fails_when_a_window_misses_its_edge(shift, match):
    f = fine(0.45, 0.52)
    with pytest.raises(m.MeasureError, match=match):
        m.window_edges(*split(f, m.gain_edges(f[0], f[1], 50.0), shift), 50.0)


def test_fails_below_the_limit_at_mid_swing():
    f = fine(0.45, 0.52, a0=100.0)       # 40 dB at mid-swing
    edges = (-0.6, 0.6)
    with pytest.raises(m.MeasureError, match="mid-swing"):
        m.window_edges(*split(f, edges), 50.0)


@pytest.mark.parametrize("notch", [-0.39, 0.39])
def test_fails_on_a_dip_between_mid_swing_and_a_window(notch):
    clean = fine(0.45, 0.52)
    edges = m.gain_edges(clean[0], clean[1], 50.0)
    f = fine(0.45, 0.52, notch=notch)
    with pytest.raises(m.MeasureError, match="between"):
        m.window_edges(*split(f, edges), 50.0)


def test_common_mode_drift():
    f = fine(0.45, 0.52, cm_bow=0.02)    # 11 mV at the positive edge: passes
    edges = m.gain_edges(f[0], f[1], 50.0)
    assert m.window_edges(*split(f, edges), 50.0) == pytest.approx(edges, abs=1e-9)
    f = fine(0.45, 0.52, cm_bow=0.2)     # 113 mV at the positive edge
    with pytest.raises(m.MeasureError, match="common mode"):
        m.window_edges(*split(f, edges), 50.0)
    # 300 mV beyond 1 V, outside both edges: judged from mid-swing, so it passes
    vo, vx, _ = fine(0.45, 0.52)
    f = (vo, vx, 0.8 + 0.3 * (np.abs(vo) > 1.0))
    assert m.window_edges(*split(f, edges), 50.0) == pytest.approx(edges, abs=1e-9)


def test_fails_on_short_or_unequal_input():
    f = fine(0.45, 0.52)
    coarse, neg, pos = split(f, m.gain_edges(f[0], f[1], 50.0))
    with pytest.raises(m.MeasureError):
        m.window_edges(coarse, tuple(x[:9] for x in neg), pos, 50.0)    # shorter than a fit
    with pytest.raises(m.MeasureError):
        m.window_edges(coarse, neg, (pos[0], pos[1], pos[2][:-1]), 50.0)
    with pytest.raises(m.MeasureError):
        m.window_edges(tuple(x[:2] for x in coarse), neg, pos, 50.0)
