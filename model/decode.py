"""Decoded value of a window of bits, in units of FS: triangular, and with the first
integrator's residue removed (design review R27)."""
import numpy as np

HALF = 64
WEIGHTS = np.concatenate([np.arange(1, HALF + 1), np.arange(HALF, 0, -1)]).astype(float)
WEIGHT_SUM = 4160.0        # 2 x (1 + ... + 64)


class DecodeError(ValueError):
    pass


def _bits(bits, n):
    b = np.asarray(bits)
    if b.ndim != 1 or b.size != n:
        raise DecodeError(f"need {n} bits, got {b.size if b.ndim == 1 else b.shape}")
    if not np.all((b == 1) | (b == -1)):
        raise DecodeError("bits must be +1 or -1")
    return b.astype(float)


def triangular(bits, start=0):
    """sum(w y) / 4160 over the 128 bits from `start`, weights 1 ... 64, 64 ... 1."""
    b = np.asarray(bits)
    if b.ndim != 1 or not 0 <= start <= b.size - 2 * HALF:
        raise DecodeError(f"a window of {2 * HALF} bits from {start} does not fit {b.size} bits")
    return float(np.dot(WEIGHTS, _bits(b[start:start + 2 * HALF], 2 * HALF)) / WEIGHT_SUM)


def residue_corrected(bits, x1):
    """[sum(w y) + 2 (x1[65] + ... + x1[128] - x1[0] - ... - x1[63])] / 4160 for the 128 bits
    y[0..127] of a window and the 129 states x1[0..128], x1[n] before cycle n's update.

    With x1[n+1] = x1[n] + (u - y[n]) / 2, y[n] = u - 2 (x1[n+1] - x1[n]), and by parts
    sum w[n] (x1[n+1] - x1[n]) = sum_{65..128} x1 - sum_{0..63} x1 (the weights' steps are
    -1 to n = 63, 0 at 64, +1 from 65, and w[0] = w[127] = 1): the ideal loop decodes u."""
    b = _bits(bits, 2 * HALF)
    x = np.asarray(x1, float)
    if x.ndim != 1 or x.size != 2 * HALF + 1:
        raise DecodeError(f"need {2 * HALF + 1} x1 states, got {x.size if x.ndim == 1 else x.shape}")
    if not np.all(np.isfinite(x)):
        raise DecodeError("an x1 state is not finite")
    corr = 2.0 * (np.sum(x[HALF + 1:]) - np.sum(x[:HALF]))
    return float((np.dot(WEIGHTS, b) + corr) / WEIGHT_SUM)


def residue_corrected_at(bits, x1, start):
    """residue_corrected on the window from cycle `start` of a record (bits[n], x1[n])."""
    b, x = np.asarray(bits), np.asarray(x1)
    if not 0 <= start or start + 2 * HALF > b.size or start + 2 * HALF + 1 > x.size:
        raise DecodeError(f"a window from {start} does not fit {b.size} bits and {x.size} states")
    return residue_corrected(b[start:start + 2 * HALF], x[start:start + 2 * HALF + 1])
