"""The modulator as built, one cycle a step: charge at each summing node, settling, decisions."""
import math
from dataclasses import dataclass

import numpy as np
from numba import njit

from model import noise as nz
from model.params import Params, ParamError, as_params, check_fsr

FS_HZ = 2.56e6
PERIOD_S = 1.0 / FS_HZ
# 185 ns phases less about 5 ns: charge moves once the late phase has closed its switch
SETTLE_P2_S = 180e-9
SETTLE_P1_S = 180e-9
X1_PER_V1 = 3.5            # x1 = 3.5 v1 / vref (cf1 = 7 cd1)
X2_PER_V2 = 3.0            # x2 = 3 v2 / vref (cf2 = 6 cd2)

OUT, ENGAGE, IN, RELEASE = 0, 1, 2, 3


@njit
def settle(v0, vt, tau, slew, t):
    """Output after time t of a single-pole step from v0 towards vt: slewing at `slew` while
    the remaining step is larger than slew * tau, then exponential with tau."""
    d = vt - v0
    ad = abs(d)
    sg = 1.0 if d >= 0 else -1.0
    if tau <= 0.0:
        if ad <= slew * t:
            return vt
        return v0 + sg * slew * t
    knee = slew * tau
    if ad > knee:
        t_slew = (ad - knee) / slew
        if t_slew >= t:
            return v0 + sg * slew * t
        return vt - sg * knee * math.exp(-(t - t_slew) / tau)
    return vt - d * math.exp(-t / tau)


@njit
def solve_out(cf, c_other, r, vo_t, vs_t, ideal):
    """The output vo with cf (vsum(vo) - vo) + c_other vsum(vo) = r, vsum from the static
    table (linear between points, the end segments extended). The left side falls with vo."""
    if ideal:
        return -r / cf
    a = cf + c_other
    n = vo_t.size
    f0 = a * vs_t[0] - cf * vo_t[0]
    fn = a * vs_t[n - 1] - cf * vo_t[n - 1]
    if r >= f0:
        k = 0
    elif r <= fn:
        k = n - 2
    else:
        lo, hi = 0, n - 1
        while hi - lo > 1:
            mid = (lo + hi) // 2
            if a * vs_t[mid] - cf * vo_t[mid] >= r:
                lo = mid
            else:
                hi = mid
        k = lo
    fk = a * vs_t[k] - cf * vo_t[k]
    fk1 = a * vs_t[k + 1] - cf * vo_t[k + 1]
    return vo_t[k] + (r - fk) / (fk1 - fk) * (vo_t[k + 1] - vo_t[k])


@njit
def integrate(q, vo, cf, c_other, cp, r_in, vo_t, vs_t, ideal, tau, slew, t):
    """One integration phase. q = cf (vs - vo) + cp vs is the charge held at the summing node,
    r_in what the switched capacitors add (cd vref y - cs u). Returns (vo', q'): the output
    after settling for t, and the charge that stays on cf and cp when the phase ends (the
    switched capacitors take their share, cs + cd times vs', with them)."""
    r = q + r_in
    target = solve_out(cf, c_other, r, vo_t, vs_t, ideal)
    vo1 = settle(vo, target, tau, slew, t)
    vs1 = (r + cf * vo1) / (cf + c_other)
    return vo1, cf * (vs1 - vo1) + cp * vs1


@njit
def run(u_v, e_v1, y_out, v1_out, v2_out, mode_out,
        cs1, cd1, cf1, cp1, cs2, cd2, cf2, cx, cp2, vref,
        vo1_t, vs1_t, ideal1, vo2_t, vs2_t, ideal2,
        tau1_p2, tau1_p1, slew1, tau2_out, tau2_in, tau2_rtn, slew2, t_p2, t_p1,
        vos, vos_neg, vos_pos, vh_pos, vh_neg, vl_pos, vl_neg, adapt):
    n = u_v.size
    q1 = 0.0
    q2 = 0.0
    v1 = solve_out(cf1, cp1, q1, vo1_t, vs1_t, ideal1)
    lg = 0
    y_prev = 0
    # cs2 joins v1 in p1 discharged: charge sharing with cf1 in series with cp1
    c_load = cf1 * cp1 / (cf1 + cp1) if cp1 > 0 else 0.0
    kick = c_load / (c_load + cs2)
    first = True
    for k in range(n + 1):
        # p1: int1 holds (v1 settles onto cs2), int2 holds, the comparator decides
        hold1 = solve_out(cf1, cp1, q1, vo1_t, vs1_t, ideal1)
        v1s = hold1 if first else settle(v1 * kick, hold1, tau1_p1, slew1, t_p1)
        first = False
        # int2's hold is taken as settled: the parameter set has no hold-phase crossing for it
        cfe2 = cf2 + cx if lg == 1 else cf2
        v2h = solve_out(cfe2, cp2, q2, vo2_t, vs2_t, ideal2)
        v1_out[k] = v1s
        v2_out[k] = v2h
        if k == n:
            break
        thr = vos if y_prev == 0 else (vos_pos if y_prev > 0 else vos_neg)
        y = 1 if v2h > thr else -1
        y_out[k] = y
        # gain state, latched at the p1 -> p2 boundary from the held v2
        mode = OUT
        if adapt:
            if lg == 0:
                if v2h > vh_pos or v2h < -vh_neg:
                    mode = ENGAGE
            elif -vl_neg < v2h < vl_pos:
                mode = RELEASE
            else:
                mode = IN
        mode_out[k] = mode
        # p2: both integrate
        v1, q1 = integrate(q1, v1s, cf1, cs1 + cd1 + cp1, cp1, cd1 * vref * y - cs1 * u_v[k],
                           vo1_t, vs1_t, ideal1, tau1_p2, slew1, t_p2)
        r2 = cd2 * vref * y - cs2 * (v1s + e_v1[k])
        if mode == OUT:
            v2, q2 = integrate(q2, v2h, cf2, cs2 + cd2 + cp2, cp2, r2,
                               vo2_t, vs2_t, ideal2, tau2_out, slew2, t_p2)
            lg = 0
        elif mode == RELEASE:
            # cx's output plate to vcm for one p2: its charge returns to cf2
            v2, q2 = integrate(q2, v2h, cf2, cs2 + cd2 + cp2 + cx, cp2, r2,
                               vo2_t, vs2_t, ideal2, tau2_rtn, slew2, t_p2)
            lg = 0
        else:
            # engage: cx joins empty, so q2 is unchanged
            v2, q2 = integrate(q2, v2h, cf2 + cx, cs2 + cd2 + cp2, cp2, r2,
                               vo2_t, vs2_t, ideal2, tau2_in, slew2, t_p2)
            lg = 1
        y_prev = y


def _tau(fc_hz):
    return 0.0 if math.isinf(fc_hz) else 1.0 / (2 * math.pi * fc_hz)


@dataclass
class Record:
    """A run, cycle n = 0 ... cycles - 1. x1, x2, v1, v2 are the states before each cycle's
    update (held in its p1), and the last one after it: cycles + 1 values. mode: the gain
    state of each cycle's p2 (0 out, 1 engage, 2 in, 3 release)."""
    bits: np.ndarray
    x1: np.ndarray
    x2: np.ndarray
    v1: np.ndarray
    v2: np.ndarray
    mode: np.ndarray
    u: np.ndarray
    fsr: int

    @property
    def lg(self):
        """1 where cx is in during the cycle's p2 (engage or in)."""
        return ((self.mode == ENGAGE) | (self.mode == IN)).astype(np.int8)

    @property
    def engages(self):
        return int(np.count_nonzero(self.mode == ENGAGE))

    @property
    def releases(self):
        return int(np.count_nonzero(self.mode == RELEASE))

    def __getitem__(self, key):
        return getattr(self, key)


def simulate(params, u, fsr, adapt=True, noise=(), seed=1, cycles=None):
    """Run the modulator from reset (charges zero, cx out) on the input u, in units of FS (an
    array, or a number held for `cycles`). noise: the sources to switch on, names from
    model.noise.SOURCES, or a dict of name to a factor on its variance; () is noiseless.
    Returns a Record."""
    p = as_params(params)
    fsr = check_fsr(fsr)
    u = np.asarray(u, float)
    if u.ndim == 0:
        if cycles is None or int(cycles) != cycles or cycles < 1:
            raise ParamError("a number as input needs cycles, a positive whole number")
        u = np.full(int(cycles), float(u))
    elif u.ndim != 1 or u.size < 1:
        raise ParamError("the input must be a number or a 1-D array of at least one sample")
    elif cycles is not None and cycles != u.size:
        raise ParamError(f"cycles = {cycles} but the input has {u.size} samples")
    if not np.all(np.isfinite(u)):
        raise ParamError("the input has a sample that is not finite")
    if np.any(np.abs(u) > 4.0):
        raise ParamError("the input goes beyond 4 FS")
    n = u.size
    e_in, e_v1 = nz.sequences(p, fsr, n, nz.scales(noise), seed)
    u_v = u * p.full_scale_v(fsr) + e_in
    c = p.caps_pf
    y = np.zeros(n, np.int8)
    v1 = np.zeros(n + 1)
    v2 = np.zeros(n + 1)
    mode = np.zeros(n, np.int8)
    run(u_v, e_v1, y, v1, v2, mode,
        p.cs1(fsr), c["cd1"], c["cf1"], c["cp1"], c["cs2"], c["cd2"], c["cf2"], c["cx"], c["cp2"],
        p.vref_v, p.ota1.vo, p.ota1.vsum, p.ota1.ideal, p.ota2.vo, p.ota2.vsum, p.ota2.ideal,
        _tau(p.fc1_p2_hz[fsr]), _tau(p.fc1_p1_hz), p.slew1_v_per_s,
        _tau(p.fc2_hz[0]), _tau(p.fc2_hz[1]), _tau(p.fc2_hz[2]), p.slew2_v_per_s,
        SETTLE_P2_S, SETTLE_P1_S,
        p.vos_v, p.vos_after_neg_v, p.vos_after_pos_v,
        p.vh_pos_v, p.vh_neg_v, p.vl_pos_v, p.vl_neg_v, bool(adapt))
    return Record(bits=y, x1=X1_PER_V1 * v1 / p.vref_v, x2=X2_PER_V2 * v2 / p.vref_v,
                  v1=v1, v2=v2, mode=mode, u=u, fsr=fsr)


__all__ = ["simulate", "settle", "Record", "Params", "SETTLE_P1_S", "SETTLE_P2_S"]
