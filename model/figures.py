"""The model's figures: peak SNDR by range, SNDR at -1 dBFS, the folded-noise check, speed."""
import math
import sys
import time

import numpy as np

from model import noise as nz
from model import spectrum as sp
from model.loop import SETTLE_P1_S, SETTLE_P2_S, simulate
from model.params import as_params, describe

OSR = 128
RECORD = 2 ** 17           # 512 bins in band, 19.5 Hz apart
LEAD = 2048                # cycles before the record: start-up from reset
INPUT_FRAC = 0.2           # input bin 103: 2.01 kHz, harmonics 2-4 in band
AMPS_DBFS = (-12.0, -9.0, -7.0, -6.0, -5.0, -4.0, -3.5, -3.0, -2.5, -2.0, -1.5, -1.0)
SEED = 1
ALL = nz.SOURCES
# the folded check: the source at 16 times its variance against the same input without it,
# then divided by 16. at its own size (0.1-0.3 nV^2, beside 0.1-0.4 of quantization) the
# difference read 0.93-1.25 of it on the example's two ranges and two seed pairs; at 16 times,
# 1.00-1.02
CHECK_SCALE = 16.0
CHECK_DBFS = -6.0
CHECK_RECORD = 2 ** 18
CHECK_SEEDS = (11, 12)
SPEED_CYCLES = 150
SPEED_REPEATS = 400
RANGES = {0: "lo", 1: "hi"}


def _record_input(dbfs, n=RECORD, lead=LEAD):
    k0 = sp.input_bin(n, OSR, INPUT_FRAC)
    return k0, sp.sine(n, k0, 10 ** (dbfs / 20), lead)


def sndr(params, fsr, dbfs, noise=ALL, seed=SEED, n=RECORD, adapt=True):
    """(sndr_db, signal_v2, noise_v2) of a sine at dbfs of the range's FS, in volts at the input."""
    p = as_params(params)
    k0, u = _record_input(dbfs, n)
    r = simulate(p, u, fsr, adapt=adapt, noise=noise, seed=seed)
    x = r.bits[-n:] * p.full_scale_v(fsr)
    s, nd, db = sp.analyse(x, k0, OSR)
    return db, s, nd


def peak_sndr(params, fsr, amps=AMPS_DBFS, noise=ALL, seed=SEED, n=RECORD):
    """(peak sndr_db, its amplitude in dBFS, [(dbfs, sndr_db), ...])."""
    sweep = [(a, sndr(params, fsr, a, noise, seed, n)[0]) for a in amps]
    best = max(sweep, key=lambda t: t[1])
    return best[1], best[0], sweep


def folded_check(params, fsr, scale=CHECK_SCALE, dbfs=CHECK_DBFS, n=CHECK_RECORD,
                 seeds=CHECK_SEEDS):
    """The first OTA's folded white noise that the model measures from its own bits, nV^2 in
    band at the input, against noise_folded_nv2 from the density. Returns a dict."""
    p = as_params(params)
    q = sndr(p, fsr, dbfs, noise=(), n=n)[2]
    with_src = [sndr(p, fsr, dbfs, noise={"ota_white": scale}, seed=s, n=n)[2] for s in seeds]
    measured = 1e9 * (float(np.mean(with_src)) - q) / scale
    expected = nz.terms(p, fsr)["folded_nv2"]
    return {"measured_nv2": measured, "expected_nv2": expected,
            "ratio": measured / expected if expected > 0 else math.nan, "quant_nv2": 1e9 * q}


def dc_record(params, u, fsr, cycles=150, adapt=True):
    """Noiseless run from reset on a DC input u (FS units): the agreement bench's record."""
    return simulate(params, float(u), fsr, adapt=adapt, noise=(), cycles=cycles)


def cycles_per_second(params, u=0.9, fsr=0, cycles=SPEED_CYCLES, repeats=SPEED_REPEATS):
    """Model cycles a second on a DC record of `cycles`, noiseless, after numba's compile."""
    p = as_params(params)
    dc_record(p, u, fsr, cycles)
    t0 = time.perf_counter()
    for _ in range(repeats):
        dc_record(p, u, fsr, cycles)
    return cycles * repeats / (time.perf_counter() - t0)


def cycles_per_second_long(params, fsr=0, n=RECORD):
    """Model cycles a second on a sweep's record, every noise source on."""
    p = as_params(params)
    k0, u = _record_input(-6.0, n)
    simulate(p, u[:SPEED_CYCLES], fsr, noise=ALL)
    t0 = time.perf_counter()
    simulate(p, u, fsr, noise=ALL)
    return u.size / (time.perf_counter() - t0)


def compute(params, log=None):
    """Every figure of a parameter set as {name: number}; the sweeps to `log`."""
    p = as_params(params)
    say = (lambda s: print(s, file=log)) if log else (lambda s: None)
    out = {}
    m1 = {}
    for fsr, tag in RANGES.items():
        peak, at, sweep = peak_sndr(p, fsr)
        say(f"sweep {tag} (fsr {fsr}, FS {p.full_scale_v(fsr):g} V): " +
            ", ".join(f"{a:g} dBFS {d:.2f} dB" for a, d in sweep))
        out[f"sndr_{tag}_db"] = peak
        out[f"peak_{tag}_dbfs"] = at
        m1[tag] = dict(sweep).get(-1.0)
        if m1[tag] is None:
            m1[tag] = sndr(p, fsr, -1.0)[0]
        out[f"sndr_m1_{tag}_db"] = m1[tag]
    out["sndr_m1_db"] = min(m1.values())
    for fsr, tag in RANGES.items():
        t = nz.terms(p, fsr)
        chk = folded_check(p, fsr)
        q = 1e9 * sndr(p, fsr, out[f"peak_{tag}_dbfs"], noise=())[2]
        out[f"noise_ktc_{tag}_nv2"] = t["ktc_nv2"]
        out[f"noise_folded_{tag}_nv2"] = t["folded_nv2"]
        out[f"noise_flicker_{tag}_nv2"] = t["flicker_nv2"]
        out[f"noise_closed_{tag}_nv2"] = t["closed_nv2"]
        out[f"noise_quant_{tag}_nv2"] = q
        out[f"folded_meas_{tag}_nv2"] = chk["measured_nv2"]
        out[f"folded_ratio_{tag}"] = chk["ratio"]
        say(f"noise {tag}: summing node {t['sum_node_nv2']:.4g}e-9 V^2, "
            f"{1e6 * math.sqrt(t['sum_node_nv2'] * 1e-9):.1f} uV rms (10 kHz - 1 GHz), "
            f"s_w {t['s_w_v2_per_hz']:.4g} V^2/Hz at {nz.WHITE_AT_HZ / 1e6:g} MHz, "
            f"f_c {p.fc1_p2_hz[fsr] / 1e6:g} MHz, gain {t['gain']:.4g}; quantization at the "
            f"peak's amplitude {q:.4g} nV^2; folded check: {chk['measured_nv2']:.4g} measured "
            f"against {chk['expected_nv2']:.4g} nV^2, ratio {chk['ratio']:.4f}")
    out["cycles_per_s"] = cycles_per_second(p)
    out["cycles_per_s_long"] = cycles_per_second_long(p)
    return out


def inputs(p):
    """The model's inputs and its own constants, one a line with units."""
    lines = describe(p)
    lines += [f"settling time p2 = {SETTLE_P2_S * 1e9:g} ns",
              f"settling time p1 = {SETTLE_P1_S * 1e9:g} ns",
              f"fs = {nz.FS_HZ / 1e6:g} MHz", f"osr = {OSR}", f"record = {RECORD} cycles after {LEAD}",
              f"input bin = {sp.input_bin(RECORD, OSR, INPUT_FRAC)} "
              f"({sp.input_bin(RECORD, OSR, INPUT_FRAC) * nz.FS_HZ / RECORD:.1f} Hz)",
              f"window = 4-term Blackman-Harris", f"seed = {SEED}"]
    for fsr in (0, 1):
        lines.append(f"full scale fsr {fsr} = {p.full_scale_v(fsr):g} V")
    return lines


def main(argv, out=sys.stdout, log=sys.stderr):
    from model.params import ParamError, load
    if len(argv) != 1:
        print("usage: python3 -m model PARAMS.json", file=log)
        return 2
    try:
        p = load(argv[0])
    except ParamError as e:
        print(f"error: {e}", file=log)
        return 2
    for line in inputs(p):
        print(f"param {line}", file=log)
    print("info: the OTA's noise is an estimate from .noise (ngspice's transient devices are "
          "silent); kT/C at the corner's temperature", file=log)
    t0 = time.perf_counter()
    fig = compute(p, log)
    print(f"info: figures in {time.perf_counter() - t0:.1f} s", file=log)
    for k, v in fig.items():
        print(f"{k} = {v:.6g}", file=out)
    bad = [tag for tag in RANGES.values() if not 0.8 <= fig[f"folded_ratio_{tag}"] <= 1.2]
    if bad:
        print(f"error: the folded-noise check misses 20% in range {', '.join(bad)}", file=log)
        return 1
    return 0
