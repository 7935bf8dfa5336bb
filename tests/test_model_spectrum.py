"""Tests of the SNDR measure (model/spectrum.py) on synthetic records with known answers, and
of the ideal loop's in-band quantization noise against OSR."""
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import Params, ParamError, simulate         # noqa: E402
from model import figures as fg                         # noqa: E402
from model import spectrum as sp                        # noqa: E402

N = 2 ** 17
OSR = 128
K0 = sp.input_bin(N, OSR, 0.2)


def test_bin_powers_scale():
    a = 0.37
    p = sp.bin_powers(sp.sine(N, K0, a))
    assert np.sum(p[K0 - 3:K0 + 4]) == pytest.approx(a * a / 2, rel=1e-12)
    p[K0 - 3:K0 + 4] = 0
    assert np.sum(p) < 1e-25                                   # nothing outside its 7 bins
    w = np.random.default_rng(1).standard_normal(N) * 0.1
    assert np.sum(sp.bin_powers(w)) == pytest.approx(0.01, rel=0.02)


@pytest.mark.parametrize("sndr_db", [60.0, 85.0])
def test_sine_plus_white_noise(sndr_db):
    a = 0.5
    noise_inband = a * a / 2 / 10 ** (sndr_db / 10)
    sigma = math.sqrt(noise_inband * OSR)           # white over 0 ... fs/2
    x = sp.sine(N, K0, a) + sigma * np.random.default_rng(7).standard_normal(N)
    s, nd, db = sp.analyse(x, K0, OSR)
    assert db == pytest.approx(sndr_db, abs=0.5)
    assert s == pytest.approx(a * a / 2, rel=0.01)


def test_harmonics_count_as_distortion():
    # -60 dBc in band; the noise is the mean of the 502 bins counted times the band's 512
    x = sp.sine(N, K0, 0.5) + sp.sine(N, 3 * K0, 0.5e-3)
    kb = N // (2 * OSR)
    assert sp.analyse(x, K0, OSR)[2] == pytest.approx(60.0 - 10 * math.log10(kb / (kb + 1 - 11)),
                                                       abs=0.001)
    out = sp.sine(N, K0, 0.5) + sp.sine(N, 7 * K0, 0.5e-3)     # beyond the band
    assert sp.analyse(out, K0, OSR)[2] > 200


def test_shaped_noise_stays_out_of_the_band():
    # second-order shaped white noise, as a modulator's: (1 - z^-1)^2 e. in band it is
    # (1/pi) int_0^(pi/osr) (2 sin(w/2))^4 dw, about 1e-10 of a total near 6: the window must
    # keep that 100 dB of out-of-band noise from leaking in
    w = np.linspace(0, math.pi / OSR, 20001)
    expect = np.trapezoid((2 * np.sin(w / 2)) ** 4, w) / math.pi
    got = []
    for seed in range(4):
        e = np.random.default_rng(seed).standard_normal(N + 2)
        shaped = e[2:] - 2 * e[1:-1] + e[:-2]
        got.append(sp.analyse(sp.sine(N, K0, 0.5) + shaped, K0, OSR)[1])
    assert np.mean(got) == pytest.approx(expect, rel=0.1)


def test_dc_stays_out():
    x = sp.sine(N, K0, 0.5) + 0.3 + 1e-4 * np.random.default_rng(3).standard_normal(N)
    assert sp.analyse(x, K0, OSR)[1] == pytest.approx(1e-8 / OSR, rel=0.15)


@pytest.mark.parametrize("x, k0, osr", [
    (np.concatenate([np.zeros(N - 1), [np.nan]]), K0, OSR),
    (np.zeros(N), 2, OSR),                       # the signal in the DC bins
    (np.zeros(N), N // 256 - 1, OSR),            # the signal at the band's edge
    (np.zeros(N - 2), K0, OSR),                  # no whole band
    (np.zeros((2, N // 2)), K0, OSR),
])
def test_bad_records_stop(x, k0, osr):
    with pytest.raises(ParamError):
        sp.analyse(x, k0, osr)


# --- the ideal loop's quantization noise ---------------------------------------------------------

@pytest.fixture(scope="module")
def ideal_bits():
    n = 2 ** 18
    k0 = 205
    r = simulate(Params.ideal(), sp.sine(n, k0, 10 ** (-6 / 20), lead=2048), 0, adapt=False)
    return r.bits[-n:].astype(float), k0


def test_quantization_noise_falls_15_db_per_octave_of_osr(ideal_bits):
    x, k0 = ideal_bits
    osrs = np.array([32, 64, 128, 256, 512])
    db = np.array([10 * math.log10(sp.analyse(x, k0, o)[1]) for o in osrs])
    slope = -np.polyfit(np.log2(osrs), db, 1)[0]
    assert slope == pytest.approx(15.0, abs=1.0)
    steps = -np.diff(db)
    assert np.all(np.abs(steps - 15.0) < 2.0), steps


def test_ideal_sqnr_below_the_textbook_figure(ideal_bits):
    # the textbook 88.2 dB at -6 dBFS, OSR 128, overstates a one-bit loop by 3-4 dB
    x, k0 = ideal_bits
    assert 80.0 < sp.analyse(x, k0, OSR)[2] < 88.2


def test_ideal_sweep_near_the_architecture_figures():
    # about 85 dB near -6 dBFS, 82 at -2, 75.7 at -1 (architecture section 1)
    ideal = Params.ideal()
    for dbfs, expect in ((-6.0, 85.0), (-2.0, 82.0), (-1.0, 75.7)):
        assert fg.sndr(ideal, 0, dbfs, noise=())[0] == pytest.approx(expect, abs=1.5), dbfs
