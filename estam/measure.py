"""Measurements on ESTAM's simulated waveforms.

Every function here is product code with tests in tests/test_measure.py. Each one fails
(raises MeasureError) on input it cannot judge: a missing column, a garbled number, a
waveform that never crosses, too few samples. None returns a default in place of a figure.

Definitions (the specification's):
- decoded value: the bits (+1/-1) weighted by a triangular window, in units of full scale;
- settled window: cycles 15 to 143 after rst falls (a triangular window of 2 x 64 bits);
- clipping: the differential output at which the OTA's incremental DC gain falls to 50 dB.
"""
import math

import numpy as np


class MeasureError(Exception):
    """A measurement that cannot be made from the data given."""


# --- reading ngspice's wrdata files -------------------------------------------------------

def read_wrdata(path, names):
    """Read an ngspice `wrdata` file written with wr_singlescale and wr_vecnames.

    Returns a dict name -> numpy array for the scale (first column) and every vector asked
    for in `names`. Fails on a missing file, a missing name, a short or garbled row, a
    non-finite number, or fewer than two rows.
    """
    try:
        with open(path) as f:
            lines = [ln for ln in f.read().splitlines() if ln.strip()]
    except OSError as e:
        raise MeasureError(f"cannot read {path}: {e}") from e
    if len(lines) < 3:
        raise MeasureError(f"{path}: {len(lines)} lines, need a header and at least two rows")
    header = lines[0].split()
    for n in names:
        if n not in header:
            raise MeasureError(f"{path}: no column {n!r} (have {', '.join(header)})")
    rows = []
    for i, ln in enumerate(lines[1:], start=2):
        parts = ln.split()
        if len(parts) != len(header):
            raise MeasureError(f"{path}:{i}: {len(parts)} fields, header has {len(header)}")
        try:
            rows.append([float(p) for p in parts])
        except ValueError as e:
            raise MeasureError(f"{path}:{i}: not a number: {ln.strip()[:60]}") from e
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    out = {header[0]: data[:, 0]}
    for n in names:
        out[n] = data[:, header.index(n)]
    if np.any(np.diff(out[header[0]]) < 0):
        raise MeasureError(f"{path}: the scale column is not monotonic")
    return out


def read_raw_ascii(path):
    """Read an ngspice raw file written with filetype=ascii (one plot, real values).

    Returns (names, data), data[point, variable]. Fails on a missing file, a missing or garbled
    header line, a point with the wrong number of values, or a non-finite number.
    """
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except OSError as e:
        raise MeasureError(f"cannot read {path}: {e}") from e

    def header(key):
        for ln in lines:
            if ln.startswith(key + ":"):
                try:
                    return int(ln.split(":", 1)[1])
                except ValueError as e:
                    raise MeasureError(f"{path}: garbled {key!r} line") from e
        raise MeasureError(f"{path}: no {key!r} line")

    nv, npt = header("No. Variables"), header("No. Points")
    if "Variables:" not in lines or "Values:" not in lines:
        raise MeasureError(f"{path}: no 'Variables:' or 'Values:' section")
    if "Flags: real" not in lines:
        raise MeasureError(f"{path}: not a real-valued plot")
    i = lines.index("Variables:")
    names = []
    for ln in lines[i + 1:i + 1 + nv]:
        parts = ln.split("\t")
        if len(parts) < 3:
            raise MeasureError(f"{path}: garbled variable line {ln.strip()[:60]!r}")
        names.append(parts[2])
    values = []
    for ln in lines[lines.index("Values:") + 1:]:
        parts = ln.split()
        if not parts:
            continue
        try:
            values.append(float(parts[-1]))
        except ValueError as e:
            raise MeasureError(f"{path}: not a number: {ln.strip()[:60]}") from e
    if len(values) != nv * npt:
        raise MeasureError(f"{path}: {len(values)} values, header says {nv} x {npt}")
    data = np.array(values).reshape(npt, nv)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    return names, data


# --- noise ---------------------------------------------------------------------------------

def band_power(f, s, lo, hi):
    """Integral of the power density s(f) (V^2/Hz) from lo to hi, each segment between two
    points taken as a power law (exact for white and 1/f noise). lo and hi must lie within f."""
    f = np.asarray(f, float)
    s = np.asarray(s, float)
    if f.shape != s.shape or f.size < 2:
        raise MeasureError("band_power: f and s must be equal-length arrays of 2 or more")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise MeasureError("band_power: frequencies must be positive and rising")
    if not np.all(np.isfinite(s)) or np.any(s < 0):
        raise MeasureError("band_power: a density is negative or not finite")
    if not (f[0] * (1 - 1e-9) <= lo < hi <= f[-1] * (1 + 1e-9)):
        raise MeasureError(f"band_power: band {lo:g}-{hi:g} Hz is outside {f[0]:g}-{f[-1]:g} Hz")
    total = 0.0
    for k in range(f.size - 1):
        f0, f1 = max(f[k], lo), min(f[k + 1], hi)
        if f1 <= f0:
            continue
        b = None
        if s[k] > 0 and s[k + 1] > 0:
            b = math.log(s[k + 1] / s[k]) / math.log(f[k + 1] / f[k])
        if b is not None and abs(b) < 20:
            x0, x1 = f0 / f[k], f1 / f[k]
            if abs(b + 1) < 1e-9:
                total += s[k] * f[k] * math.log(x1 / x0)
            else:
                total += s[k] * f[k] / (b + 1) * (x1 ** (b + 1) - x0 ** (b + 1))
        else:
            def lin(x):
                return s[k] + (s[k + 1] - s[k]) * (x - f[k]) / (f[k + 1] - f[k])
            total += 0.5 * (lin(f0) + lin(f1)) * (f1 - f0)
    if not math.isfinite(total):
        raise MeasureError("band_power: the integral is not finite")
    return total


# --- edges and sampling --------------------------------------------------------------------

def crossings(t, v, level, direction):
    """Times where v crosses `level`, rising (direction=+1) or falling (-1), by linear
    interpolation between the two samples around each crossing."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.shape != v.shape or t.size < 2:
        raise MeasureError("crossings: t and v must be equal-length arrays of 2 or more")
    if direction not in (1, -1):
        raise MeasureError("crossings: direction is +1 (rising) or -1 (falling)")
    above = v > level
    if direction == 1:
        idx = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        idx = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1, v0, v1 = t[idx], t[idx + 1], v[idx], v[idx + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sample_at(t, v, times):
    """v linearly interpolated at `times`; every time must lie inside the record."""
    t = np.asarray(t, float)
    times = np.asarray(times, float)
    if times.size and (times.min() < t[0] or times.max() > t[-1]):
        raise MeasureError("sample_at: a sample time lies outside the record")
    return np.interp(times, t, np.asarray(v, float))


def cycle_samples(t, clk, v, t_start, vth, offset):
    """One sample of v a clock cycle: at each rising edge of clk after t_start, plus offset.

    Returns (edge times, samples). Cycle n (counted from 1) is the n-th rising edge of clk
    after t_start.
    """
    edges = crossings(t, clk, vth, +1)
    edges = edges[edges > t_start]
    edges = edges[edges + offset <= t[-1]]
    if edges.size == 0:
        raise MeasureError("cycle_samples: no clock edge after the start time")
    return edges, sample_at(t, v, edges + offset)


def cycles_after_reset(t, rst, clk, vth, need):
    """The one falling edge of rst, and the rising edges of clk after it: cycle n (from 1)
    starts at edges[n - 1]. Returns (fall, edges). Fails unless rst fell exactly once and at
    least `need` cycles follow."""
    falls = crossings(t, rst, vth, -1)
    if falls.size != 1:
        raise MeasureError(f"rst fell {falls.size} times; the bench releases it once")
    edges = crossings(t, clk, vth, +1)
    edges = edges[edges > falls[0]]
    if edges.size < need:
        raise MeasureError(f"{edges.size} cycles after rst fell; need {need}")
    return float(falls[0]), edges


def to_bits(samples, vth):
    """Logic samples to +1 / -1 by a threshold."""
    s = np.asarray(samples, float)
    return np.where(s > vth, 1, -1)


# --- decoding ------------------------------------------------------------------------------

def triangular_weights(half):
    """1, 2, ..., half, half, ..., 2, 1 (2 x half weights)."""
    if half < 1:
        raise MeasureError("triangular_weights: half must be at least 1")
    up = np.arange(1, half + 1, dtype=float)
    return np.concatenate([up, up[::-1]])


def decode(bits, half=64):
    """Decoded value of a +1/-1 bitstream in units of full scale: the bits weighted by a
    triangular window of 2 x half bits (the first 2 x half bits given are used)."""
    b = np.asarray(bits)
    if b.size < 2 * half:
        raise MeasureError(f"decode: {b.size} bits, need {2 * half}")
    b = b[: 2 * half]
    if not np.all((b == 1) | (b == -1)):
        raise MeasureError("decode: bits must be +1 or -1")
    w = triangular_weights(half)
    return float(np.dot(w, b) / w.sum())


def settled_window(first=15, last=143):
    """Cycle numbers of the settled window (after rst falls), first inclusive, last exclusive:
    the 128 cycles 15 ... 142, as 2 x 64 for the triangular window."""
    if not 0 < first < last:
        raise MeasureError("settled_window: need 0 < first < last")
    return first, last


def decision_errors(v_held, bits, vos=0.0, band=0.005):
    """Decisions that do not follow their input: the count of cycles whose bit (+1/-1) is not
    the sign of (v_held - vos) while abs(v_held - vos) >= band. v_held is the comparator's
    input at each decision, vos its own offset."""
    v = np.asarray(v_held, float) - vos
    b = np.asarray(bits)
    if v.shape != b.shape or v.size == 0:
        raise MeasureError("decision_errors: need equal, non-empty held inputs and bits")
    if not np.all((b == 1) | (b == -1)):
        raise MeasureError("decision_errors: bits must be +1 or -1")
    if not band > 0:
        raise MeasureError("decision_errors: the band must be positive")
    clear = np.abs(v) >= band
    return int(np.count_nonzero(clear & (np.sign(v) != b)))


def step_fit(v, terms):
    """Least-squares fit of a held integrator output's change from one cycle to the next:
    v[n+1] - v[n] = sum of c_k x_k[n] over the named regressors `terms` (name -> n - 1
    values, one for each step). Returns (coefficients by name, rms residual). The residual of a
    charge-conserving run is its integration error; the coefficients are the integrator's
    own. Fails on non-finite values, unequal lengths, fewer steps than three a coefficient,
    or regressors that do not fix the coefficients."""
    v = np.asarray(v, float)
    steps = np.diff(v)
    names = list(terms)
    x = np.column_stack([np.asarray(terms[k], float) for k in names]) if names else None
    if x is None or x.shape[0] != steps.size:
        raise MeasureError("step_fit: need one value of each regressor a step")
    if steps.size < 3 * len(names):
        raise MeasureError(f"step_fit: {steps.size} steps for {len(names)} coefficients")
    if not (np.all(np.isfinite(steps)) and np.all(np.isfinite(x))):
        raise MeasureError("step_fit: non-finite values")
    if np.linalg.matrix_rank(x) < len(names):
        raise MeasureError("step_fit: the regressors do not fix the coefficients")
    c, *_ = np.linalg.lstsq(x, steps, rcond=None)
    rms = float(np.sqrt(np.mean((steps - x @ c) ** 2)))
    return dict(zip(names, map(float, c))), rms


def last_before(events, times):
    """For each of `times`, the latest of `events` before it; fails where there is none."""
    ev = np.sort(np.asarray(events, float))
    times = np.asarray(times, float)
    i = np.searchsorted(ev, times, side="left") - 1
    if np.any(i < 0):
        raise MeasureError("last_before: a time has no event before it")
    return ev[i]


def sweep_edges(vo, vx, voc, limit_db=50.0, cm_drift_max=0.05):
    """50 dB clipping edges from a DC sweep of an OTA whose CMFB control is held: as
    gain_edges, and fails where the output common mode voc moves more than cm_drift_max
    inside the edges from its value at mid-swing (the held control no longer stands for the
    clocked CMFB there)."""
    vo = np.asarray(vo, float)
    voc = np.asarray(voc, float)
    if voc.shape != vo.shape:
        raise MeasureError("sweep_edges: vo and voc differ in length")
    edge_neg, edge_pos = gain_edges(vo, vx, limit_db)
    inside = (vo >= edge_neg) & (vo <= edge_pos)
    mid = int(np.argmin(np.abs(vo)))
    drift = float(np.max(np.abs(voc[inside] - voc[mid])))
    if drift > cm_drift_max:
        raise MeasureError(f"output common mode moved {1e3 * drift:.0f} mV inside the edges "
                           f"(limit {1e3 * cm_drift_max:.0f} mV): the held CMFB is no model")
    return edge_neg, edge_pos


def window_edges(coarse, neg, pos, limit_db=50.0, cm_drift_max=0.05, span=5):
    """50 dB clipping edges from a coarse sweep and a fine window about each edge, each a
    (vo, vx, voc) triple of an OTA whose CMFB control is held. Each edge is gain_edges' crossing,
    found in its window from a fit over `span` samples each side, walking outward from the
    window's inner end. Fails where the coarse sweep's secant gain is below limit_db at
    mid-swing or between mid-swing and a window, where a window does not hold its crossing with
    a fit's samples on both sides, or where the output common mode moves more than cm_drift_max
    inside the edges from its value at mid-swing."""
    cvo, cvx, cvoc = (np.asarray(a, float) for a in coarse)
    if not cvo.shape == np.shape(cvx) == cvoc.shape or cvo.size < 3:
        raise MeasureError("window_edges: the coarse sweep needs three or more equal-length "
                           "samples")
    order = np.argsort(cvo)
    cvo, cvx, cvoc = cvo[order], np.asarray(cvx, float)[order], cvoc[order]
    dvx = np.diff(cvx)
    with np.errstate(divide="ignore"):
        secant = np.where(dvx == 0, math.inf, np.abs(np.diff(cvo) / np.where(dvx == 0, 1, dvx)))
    sdb = 20 * np.log10(np.maximum(secant, 1e-30))
    smid = (cvo[1:] + cvo[:-1]) / 2
    mid = int(np.argmin(np.abs(smid)))
    if sdb[mid] < limit_db:
        raise MeasureError(f"window_edges: {sdb[mid]:.1f} dB at mid-swing, below {limit_db} dB")
    edges = []
    for step, (vo, vx, voc) in ((-1, neg), (+1, pos)):
        side = "negative" if step < 0 else "positive"
        vo = np.asarray(vo, float)
        if np.shape(voc) != vo.shape:
            raise MeasureError(f"window_edges: the {side} window's vo and voc differ in length")
        centres, gains = incremental_gain(vo, vx, span)
        gdb = 20 * np.log10(np.maximum(gains, 1e-30))
        if step < 0:
            centres, gdb = centres[::-1], gdb[::-1]
        if step * centres[0] <= 0:
            raise MeasureError(f"window_edges: the {side} window does not lie on its side")
        if gdb[0] < limit_db:
            raise MeasureError(f"window_edges: the {side} window starts beyond the edge "
                               f"({gdb[0]:.1f} dB at its inner end)")
        below = np.nonzero(gdb < limit_db)[0]
        if below.size == 0:
            raise MeasureError(f"window_edges: the gain never fell to {limit_db} dB in the "
                               f"{side} window")
        j = int(below[0])
        i = j - 1
        f = (gdb[i] - limit_db) / (gdb[i] - gdb[j])
        edge = centres[i] + f * (centres[j] - centres[i])
        between = (step * smid > step * smid[mid]) & (step * smid < step * centres[0])
        if np.any(sdb[between] < limit_db):
            raise MeasureError(f"window_edges: the gain fell below {limit_db} dB between "
                               f"mid-swing and the {side} window")
        edges.append((edge, vo, np.asarray(voc, float)))
    (edge_neg, nvo, nvoc), (edge_pos, pvo, pvoc) = edges
    vo_all = np.concatenate([cvo, nvo, pvo])
    voc_all = np.concatenate([cvoc, nvoc, pvoc])
    inside = (vo_all >= edge_neg) & (vo_all <= edge_pos)
    ref = cvoc[int(np.argmin(np.abs(cvo)))]
    drift = float(np.max(np.abs(voc_all[inside] - ref)))
    if drift > cm_drift_max:
        raise MeasureError(f"output common mode moved {1e3 * drift:.0f} mV inside the edges "
                           f"(limit {1e3 * cm_drift_max:.0f} mV): the held CMFB is no model")
    return edge_neg, edge_pos


def count_rises(states):
    """Number of 0 -> 1 changes between consecutive samples of a +1/-1 (or 0/1) sequence."""
    s = np.asarray(states) > 0
    if s.size < 2:
        raise MeasureError("count_rises: need at least two samples")
    return int(np.count_nonzero(~s[:-1] & s[1:]))


# --- swing and clipping --------------------------------------------------------------------

def incremental_gain(vo, vx, span=5):
    """Incremental gain d(vo)/d(vx) at each sample of a slow sweep, from a straight-line fit
    of vx against vo over `span` samples each side (vx is the small one, so it is the one
    fitted). Returns (vo at the centre, gain)."""
    vo = np.asarray(vo, float)
    vx = np.asarray(vx, float)
    if vo.shape != vx.shape or vo.size < 2 * span + 1:
        raise MeasureError("incremental_gain: need equal arrays longer than the fit span")
    order = np.argsort(vo)
    vo, vx = vo[order], vx[order]
    centres, gains = [], []
    for i in range(span, vo.size - span):
        a, b = vo[i - span:i + span + 1], vx[i - span:i + span + 1]
        slope = np.polyfit(a, b, 1)[0]
        centres.append(vo[i])
        gains.append(math.inf if slope == 0 else abs(1.0 / slope))
    return np.array(centres), np.array(gains)


def gain_edges(vo, vx, limit_db=50.0, span=5):
    """Clipping edges: the most negative and most positive output, reached from mid-swing
    without the incremental gain falling below limit_db, found by interpolation where it
    crosses. Returns (edge_neg, edge_pos) as signed voltages. Fails where the gain is below
    the limit at mid-swing, or never falls below it on a side (the sweep did not reach the
    edge, so the edge is unknown)."""
    centres, gains = incremental_gain(vo, vx, span)
    gdb = 20 * np.log10(np.maximum(gains, 1e-30))
    mid = int(np.argmin(np.abs(centres)))
    if gdb[mid] < limit_db:
        raise MeasureError(f"gain_edges: {gdb[mid]:.1f} dB at mid-swing, below {limit_db} dB")
    edges = []
    for step in (-1, +1):
        i = mid
        while 0 <= i + step < gdb.size and gdb[i + step] >= limit_db:
            i += step
        j = i + step
        if not 0 <= j < gdb.size:
            side = "negative" if step < 0 else "positive"
            raise MeasureError(f"gain_edges: the gain never fell to {limit_db} dB on the {side} side")
        f = (gdb[i] - limit_db) / (gdb[i] - gdb[j])
        edges.append(centres[i] + f * (centres[j] - centres[i]))
    return edges[0], edges[1]


def swing_margin(edge_neg, edge_pos, v):
    """Margin of a waveform to its clipping edges: the smaller of (edge_pos - max v) and
    (min v - edge_neg). Negative when the waveform went beyond an edge."""
    v = np.asarray(v, float)
    if v.size == 0:
        raise MeasureError("swing_margin: empty waveform")
    if not edge_neg < 0 < edge_pos:
        raise MeasureError("swing_margin: edges must straddle zero")
    return float(min(edge_pos - v.max(), v.min() - edge_neg))


def worst(values, pick):
    """The worst of named values: pick = 'min' or 'max'. Returns (name, value)."""
    if not values:
        raise MeasureError("worst: nothing to compare")
    if pick not in ("min", "max"):
        raise MeasureError("worst: pick is 'min' or 'max'")
    items = sorted(values.items(), key=lambda kv: kv[1], reverse=(pick == "max"))
    return items[0]


# --- power ---------------------------------------------------------------------------------

def mean_power(t, v, i, t0, t1):
    """Mean of v * i over [t0, t1] by the trapezoid rule on the simulator's own time points
    (which are not evenly spaced). v in V, i in A; returns W."""
    t = np.asarray(t, float)
    if not t[0] <= t0 < t1 <= t[-1]:
        raise MeasureError("mean_power: the interval lies outside the record")
    p = np.asarray(v, float) * np.asarray(i, float)
    grid = np.concatenate([[t0], t[(t > t0) & (t < t1)], [t1]])
    pg = np.interp(grid, t, p)
    return float(np.trapezoid(pg, grid) / (t1 - t0))
