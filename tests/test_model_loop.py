"""Tests of the model's loop (model/loop.py): the ideal loop against an independent loop,
adaptation, settling, finite gain, the comparator's thresholds, the detector, bad inputs."""
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import Params, ParamError, simulate          # noqa: E402
from model import spectrum as sp                         # noqa: E402
from model.loop import SETTLE_P1_S, SETTLE_P2_S, settle, solve_out  # noqa: E402
from model.params import Ota                             # noqa: E402

IDEAL = Params.ideal()


def independent(u):
    """x1 += (u - y)/2, x2 += x1/2 - y/2, y = sign(x2): bits and states before each cycle."""
    x1 = x2 = 0.0
    bits, s1, s2 = [], [x1], [x2]
    for v in u:
        y = 1 if x2 > 0 else -1
        x1, x2 = x1 + (v - y) / 2, x2 + x1 / 2 - y / 2
        bits.append(y)
        s1.append(x1)
        s2.append(x2)
    return np.array(bits), np.array(s1), np.array(s2)


def linear_ota(gain_db, span=2.0):
    vo = np.linspace(-span, span, 41)
    return Ota(vo, -vo / 10 ** (gain_db / 20), False)


# --- the ideal loop ------------------------------------------------------------------------

@pytest.mark.parametrize("u", [0.3137, -0.7071, 0.8812])
def test_ideal_dc_bit_for_bit(u):
    r = simulate(IDEAL, u, 0, cycles=3000)
    b, x1, x2 = independent(np.full(3000, u))
    assert np.array_equal(r.bits, b)
    assert np.allclose(r.x1, x1, atol=1e-9)
    # x2 is 3 v2 / vref, a third of the loop's x2 wherever cx was in during the last p2
    scale = np.concatenate([[1.0], np.where(r.lg == 1, 3.0, 1.0)])
    assert np.allclose(r.x2 * scale, x2, atol=1e-9)


@pytest.mark.parametrize("fsr", [0, 1])
def test_ideal_sine_bit_for_bit(fsr):
    n = 2 ** 14
    u = sp.sine(n, 53, 10 ** (-3 / 20), lead=100)
    r = simulate(IDEAL, u, fsr, adapt=False)
    b, x1, x2 = independent(u)
    assert np.array_equal(r.bits, b)
    assert np.allclose(r.x2, x2, atol=1e-9)
    assert r.bits.size == u.size and r.x1.size == r.x2.size == r.v1.size == u.size + 1


def test_ideal_states_in_volts():
    r = simulate(IDEAL, 0.4, 1, cycles=200)
    assert np.allclose(r.v1, r.x1 / 3.5) and np.allclose(r.v2, r.x2 / 3.0)


# --- adaptation ------------------------------------------------------------------------------

@pytest.mark.parametrize("cx", [1.2, 0.9])
def test_adaptation_leaves_the_bits_unchanged(cx):
    # engage (v2 -> v2/3) and release (v2 -> 3 v2) are exact whatever cx / cf2 is
    p = IDEAL.replace(caps_pf={**IDEAL.caps_pf, "cx": cx})
    n = 2 ** 15
    u = sp.sine(n, 101, 10 ** (-1 / 20), lead=500)
    on = simulate(p, u, 0, adapt=True)
    off = simulate(p, u, 0, adapt=False)
    assert on.engages > 100 and on.releases > 100
    assert off.engages == 0 and not np.any(off.lg)
    assert np.array_equal(on.bits, off.bits)
    # the swing is cut where it counts
    assert np.max(np.abs(on.v2)) < 0.9 * np.max(np.abs(off.v2))


def test_adaptation_changes_the_state_by_three():
    n = 2 ** 13
    u = sp.sine(n, 29, 10 ** (-1 / 20))
    on = simulate(IDEAL, u, 0)
    off = simulate(IDEAL, u, 0, adapt=False)
    k = np.flatnonzero(on.mode == 1)[0]            # an engage: v2 after it is a third
    assert on.v2[k + 1] == pytest.approx(off.v2[k + 1] / 3, rel=1e-9)
    k = np.flatnonzero(on.mode == 3)[0]            # a release: full size again
    assert on.v2[k + 1] == pytest.approx(off.v2[k + 1], rel=1e-9)


def test_detector_levels_each_side():
    p = IDEAL.replace(vh_pos_v=0.30, vh_neg_v=0.40, vl_pos_v=0.05, vl_neg_v=0.12)
    r = simulate(p, sp.sine(2 ** 13, 29, 10 ** (-1 / 20)), 0)
    lg_before = np.concatenate([[0], r.lg[:-1]])
    v2 = r.v2[:-1]
    engage = (lg_before == 0) & ((v2 > 0.30) | (v2 < -0.40))
    release = (lg_before == 1) & (v2 > -0.12) & (v2 < 0.05)
    assert np.array_equal(r.mode == 1, engage) and np.array_equal(r.mode == 3, release)
    assert engage.sum() > 20 and release.sum() > 20
    assert np.any(engage & (v2 > 0)) and np.any(engage & (v2 < 0))


# --- the comparator ---------------------------------------------------------------------------

def test_comparator_threshold_by_previous_decision():
    p = IDEAL.replace(vos_v=0.02, vos_after_neg_v=-0.05, vos_after_pos_v=0.03)
    r = simulate(p, 0.3, 0, cycles=4000, adapt=False)
    thr = np.concatenate([[0.02], np.where(r.bits[:-1] > 0, 0.03, -0.05)])
    assert np.array_equal(r.bits, np.where(r.v2[:-1] > thr, 1, -1))
    assert r.bits[0] == -1                      # v2 = 0 from reset, below vos = 20 mV
    # some decisions fall between the two thresholds, so a swap would show
    between = (r.v2[:-1] > -0.05) & (r.v2[:-1] < 0.03)
    assert between.sum() > 100
    swapped = simulate(p.replace(vos_after_neg_v=0.03, vos_after_pos_v=-0.05), 0.3, 0,
                       cycles=4000, adapt=False)
    assert not np.array_equal(swapped.bits, r.bits)


# --- settling ------------------------------------------------------------------------------------

def test_settle_known_fractions():
    tau, sr = 2e-9, 100e6                         # slew * tau = 0.2 V
    # small step: exponential only
    assert settle(0.0, 0.1, tau, sr, 10e-9) == pytest.approx(0.1 * (1 - math.exp(-5)), rel=1e-12)
    # 1 V: slews 0.8 V in 8 ns, then 0.2 V exp(-(20 - 8) / 2)
    assert settle(0.0, 1.0, tau, sr, 20e-9) == pytest.approx(1 - 0.2 * math.exp(-6), rel=1e-12)
    assert settle(0.5, -0.5, tau, sr, 20e-9) == pytest.approx(-0.5 + 0.2 * math.exp(-6), rel=1e-12)
    # still slewing at 5 ns: 0.5 V moved
    assert settle(0.0, 1.0, tau, sr, 5e-9) == pytest.approx(0.5, rel=1e-12)
    # no pole: slew only; no slew limit: exponential
    assert settle(0.0, 1.0, 0.0, sr, 5e-9) == pytest.approx(0.5, rel=1e-12)
    assert settle(0.0, 1.0, 0.0, sr, 20e-9) == 1.0
    assert settle(0.0, 1.0, tau, math.inf, 4e-9) == pytest.approx(1 - math.exp(-2), rel=1e-12)


def test_integration_phase_settling_in_the_loop():
    # first cycle from reset: y = -1, int1 aims at (cs1 u + cd1 vref) / cf1 and reaches
    # 1 - exp(-t / tau) of it; the summing node's error goes with cs1 and cd1 at the phase's end
    tau = SETTLE_P2_S / 5
    c = {**IDEAL.caps_pf, "cp1": 0.3}
    p = IDEAL.replace(caps_pf=c, fc1_p2_hz=(1 / (2 * math.pi * tau),) * 2)
    u = 0.5
    r = simulate(p, u, 0, cycles=1)
    target = (c["cs1_fsr0"] * u * 0.5 + c["cd1"]) / c["cf1"]
    miss = -target * math.exp(-5)
    kept = (c["cs1_fsr0"] + c["cd1"]) / (c["cf1"] + c["cs1_fsr0"] + c["cd1"] + c["cp1"])
    assert r.v1[1] == pytest.approx(target + miss * kept, rel=1e-9)
    assert abs(miss * kept) > 1e-3 * target         # not lost in rounding


def test_hold_phase_settling_onto_cs2():
    # p1: cs2 joins v1 empty (charge sharing with cf1 in series with cp1), then v1 recovers
    tau = SETTLE_P1_S / 4
    c = {**IDEAL.caps_pf, "cp1": 0.5}
    p = IDEAL.replace(caps_pf=c, fc1_p1_hz=1 / (2 * math.pi * tau))
    r = simulate(p, 0.5, 0, cycles=2)
    ideal = simulate(IDEAL, 0.5, 0, cycles=2)
    v = ideal.v1[1]
    load = c["cf1"] * c["cp1"] / (c["cf1"] + c["cp1"])
    start = v * load / (load + c["cs2"])
    assert r.v1[1] == pytest.approx(v - (v - start) * math.exp(-4), rel=1e-9)


# --- finite gain --------------------------------------------------------------------------------

@pytest.mark.parametrize("gain_db", [40.0, 46.0])
def test_finite_gain_leak_moves_the_dc_decode(gain_db):
    # int1's leak: mean(y) = u / (1 + 2 (cs1 + cd1) / (A cf1)), int2 ideal
    a = 10 ** (gain_db / 20)
    p = IDEAL.replace(ota1=linear_ota(gain_db))
    u, n = 0.5, 2 ** 16
    r = simulate(p, u, 0, cycles=n)
    c = IDEAL.caps_pf
    expect = u / (1 + 2 * (c["cs1_fsr0"] + c["cd1"]) / (a * c["cf1"]))
    got = float(np.mean(r.bits))
    assert abs(got - expect) < 0.02 * (u - expect)
    assert abs(float(np.mean(simulate(IDEAL, u, 0, cycles=n).bits)) - u) < 1e-4


def test_solve_meets_the_charge_equation_on_a_curved_table():
    vo = np.linspace(-1, 1, 41)
    vs = -(vo / 1000 + vo ** 3 / 20)
    cf, c_other = 1.75, 1.1
    for v in (-1.3, -0.71, -0.2, 0.0, 0.333, 0.9, 1.2):   # beyond the ends: end segments
        vsum = np.interp(v, vo, vs) if abs(v) <= 1 else \
            vs[-1 if v > 0 else 0] + (v - vo[-1 if v > 0 else 0]) * (vs[-1] - vs[-2]) / (vo[-1] - vo[-2])
        r = cf * (vsum - v) + c_other * vsum
        assert solve_out(cf, c_other, r, vo, vs, False) == pytest.approx(v, abs=1e-12)
    assert solve_out(cf, c_other, -0.7, vo, np.zeros_like(vo), True) == pytest.approx(0.4)


# --- bad input --------------------------------------------------------------------------------------

@pytest.mark.parametrize("kw", [
    dict(u=[0.1, math.nan, 0.2], fsr=0),
    dict(u=0.3, fsr=0),                         # a number needs cycles
    dict(u=0.3, fsr=0, cycles=0),
    dict(u=0.3, fsr=2, cycles=10),
    dict(u=np.zeros((3, 3)), fsr=0),
    dict(u=[], fsr=0),
    dict(u=[0.1] * 5, fsr=0, cycles=6),
    dict(u=[0.1] * 5, fsr=0, noise=("ktc", "thermal")),
    dict(u=[0.1] * 5, fsr=0, noise={"ktc": -1.0}),
    dict(u=[0.1] * 5, fsr=0, noise=("ktc",), seed=-3),
])
def test_bad_input_stops(kw):
    with pytest.raises(ParamError):
        simulate(IDEAL, **kw)


def test_bad_params_object_stops():
    with pytest.raises(ParamError):
        simulate({"corner": "tt"}, 0.1, 0, cycles=10)
    with pytest.raises(ParamError):
        simulate([1, 2], 0.1, 0, cycles=10)


# --- the charge equations, cycle by cycle, with finite gain --------------------------------------

def test_each_cycle_meets_the_charge_equations():
    # both OTAs linear with a finite gain, parasitics on both summing nodes, settling instant:
    # every cycle's v1 and v2 from the equations written out here, in each gain state
    a1, a2 = 10 ** (50 / 20), 10 ** (36 / 20)
    c = {**IDEAL.caps_pf, "cp1": 0.4, "cp2": 0.25}
    p = IDEAL.replace(caps_pf=c, ota1=linear_ota(50), ota2=linear_ota(36))
    u = sp.sine(2 ** 12, 29, 10 ** (-1 / 20))
    r = simulate(p, u, 0)
    assert r.engages > 10 and r.releases > 10
    cs1, cd1, cf1, cp1 = c["cs1_fsr0"], c["cd1"], c["cf1"], c["cp1"]
    cs2, cd2, cf2, cx, cp2 = c["cs2"], c["cd2"], c["cf2"], c["cx"], c["cp2"]
    y = r.bits.astype(float)
    # int1: cf1 (vs' - vo') + (cs1 + cd1 + cp1) vs' - cd1 y = cf1 (vs - vo) + cp1 vs - cs1 u_v
    vo, vs = r.v1[:-1], -r.v1[:-1] / a1
    rhs = cf1 * (vs - vo) + cp1 * vs - cs1 * u * 0.5 + cd1 * y
    v1 = -rhs / (cf1 * (1 + 1 / a1) + (cs1 + cd1 + cp1) / a1)
    assert np.allclose(r.v1[1:], v1, rtol=0, atol=1e-12)
    # int2 by state: feedback during p2, feedback before it, other capacitance during p2
    vo, vs = r.v2[:-1], -r.v2[:-1] / a2
    mode = r.mode
    cf_during = np.where((mode == 1) | (mode == 2), cf2 + cx, cf2)
    cf_before = np.where((mode == 2) | (mode == 3), cf2 + cx, cf2)
    c_other = cs2 + cd2 + cp2 + np.where(mode == 3, cx, 0.0)
    rhs = cf_before * (vs - vo) + cp2 * vs - cs2 * r.v1[:-1] + cd2 * y
    v2 = -rhs / (cf_during * (1 + 1 / a2) + c_other / a2)
    for m in range(4):
        k = mode == m
        assert k.sum() > 10
        assert np.allclose(r.v2[1:][k], v2[k], rtol=0, atol=1e-12), m


def test_noise_enters_at_both_inputs():
    # kT/C: int1's at the input (in volts, u FS = u * 0.5 V), int2's at its input beside v1
    from model import noise as nz
    n = 5000
    u = np.full(n, 0.3037)
    r = simulate(IDEAL, u, 0, noise=("ktc",), seed=6)
    e_in, e_v1 = nz.sequences(IDEAL, 0, n, {"ktc": 1.0}, 6)
    assert np.any(e_in) and np.any(e_v1)
    x1 = x2 = 0.0
    bits = []
    for k in range(n):
        b = 1 if x2 > 0 else -1
        x1, x2 = x1 + (u[k] + e_in[k] / 0.5 - b) / 2, x2 + (x1 + 3.5 * e_v1[k]) / 2 - b / 2
        bits.append(b)
    assert np.array_equal(r.bits, bits)
