"""In-band signal, noise and distortion of a record with a coherent sine.

Window: 4-term Blackman-Harris. A coherent sine under a sum of cosines falls in exactly
2 x 3 + 1 bins, and its sidelobes (-92 dB, falling) keep the shaped quantization noise, some
80 dB above the band's per bin near fs/2, out of the band.
"""
import math

import numpy as np

from model.params import ParamError

BH4 = (0.35875, 0.48829, 0.14128, 0.01168)
SIGNAL_BINS = 3            # each side of the input bin
DC_BINS = 4                # bins 0-3


def window(n):
    """Periodic 4-term Blackman-Harris window of n points."""
    x = 2 * math.pi * np.arange(n) / n
    return BH4[0] - BH4[1] * np.cos(x) + BH4[2] * np.cos(2 * x) - BH4[3] * np.cos(3 * x)


def bin_powers(x):
    """One-sided power of each bin, scaled so that a white sequence's bins sum to its
    variance and a coherent sine's signal bins to A^2 / 2."""
    x = np.asarray(x, float)
    n = x.size
    w = window(n)
    p = np.abs(np.fft.rfft(x * w)) ** 2 / (n * np.sum(w * w))
    p[1:] *= 2
    if n % 2 == 0:
        p[-1] /= 2
    return p


def band_bins(n, osr):
    """The last bin of the band fs / (2 osr)."""
    if n % (2 * osr):
        raise ParamError(f"a record of {n} samples has no whole band at OSR {osr}")
    return n // (2 * osr)


def input_bin(n, osr, frac=0.2):
    """An odd bin near frac of the band (coherent, and its harmonics fall in the band)."""
    kb = band_bins(n, osr)
    k = max(DC_BINS + SIGNAL_BINS + 1, int(round(frac * kb)))
    return k | 1


def sine(n, k, amp, lead=0):
    """amp sin(2 pi k m / n) for m = -lead ... n - 1: whole cycles over the last n samples."""
    m = np.arange(-lead, n)
    return amp * np.sin(2 * math.pi * k * m / n)


def analyse(x, k0, osr):
    """(signal, noise + distortion in band, sndr_db) of a record with a sine at bin k0. The
    noise is the mean of the band's bins (1 ... fs / (2 osr)) without the DC bins 0-3 and the
    signal's 7, times the band's bin count. Powers in x's units squared."""
    x = np.asarray(x, float)
    if x.ndim != 1 or not np.all(np.isfinite(x)):
        raise ParamError("the record must be a 1-D array of finite numbers")
    kb = band_bins(x.size, osr)
    if not DC_BINS + SIGNAL_BINS <= k0 <= kb - SIGNAL_BINS:
        raise ParamError(f"input bin {k0} is not inside the band's bins {DC_BINS + SIGNAL_BINS}-"
                         f"{kb - SIGNAL_BINS}")
    p = bin_powers(x)
    sig = slice(k0 - SIGNAL_BINS, k0 + SIGNAL_BINS + 1)
    keep = np.ones(kb + 1, bool)
    keep[:DC_BINS] = False
    keep[sig] = False
    used = p[: kb + 1][keep]
    if used.size < 16:
        raise ParamError(f"only {used.size} noise bins in the band")
    signal = float(np.sum(p[sig]))
    noise = float(np.mean(used) * kb)
    return signal, noise, 10 * math.log10(signal / noise) if noise > 0 else math.inf


def inband_noise(x, osr):
    """Noise in band of a record without a signal, as analyse() counts it (DC bins out)."""
    x = np.asarray(x, float)
    kb = band_bins(x.size, osr)
    p = bin_powers(x)
    return float(np.mean(p[DC_BINS: kb + 1]) * kb)
