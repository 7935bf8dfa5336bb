"""Tests of the model's noise (model/noise.py and the folded check of model/figures.py): the
terms against known figures, the sequences against their variances, the check on a known source,
and the floor's move when kT/C doubles. tests/cases/model_params_tt.json is an example parameter
set made up from the project's typical figures, not a simulation."""
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import Params, ParamError, load, simulate    # noqa: E402
from model import figures as fg                          # noqa: E402
from model import noise as nz                            # noqa: E402

EXAMPLE = os.path.join(ROOT, "tests", "cases", "model_params_tt.json")
F = np.logspace(0, 9, 181)


def flat(p, fsr, folded_nv2):
    """p with a white summing-node density over 1 Hz - 1 GHz giving folded_nv2 at fsr."""
    s = folded_nv2 * 1e-9 * nz.OSR / nz.input_gain(p, fsr) / (nz.TOP_HZ - nz.BAND_HZ)
    d = (F, np.full_like(F, s))
    return p.replace(noise=(d, d))


def test_ktc_known_figures():
    # 4 k T (cs + cd) / cs^2 / osr: 0.49 nV^2 at 105 C with cs1 = 0.5 pF; 1.30 with 0.25 pF
    hot = Params.ideal(temp_c=105.0)
    assert nz.terms(hot, 0)["ktc_nv2"] == pytest.approx(0.4895, rel=1e-3)
    assert nz.terms(hot, 1)["ktc_nv2"] == pytest.approx(1.305, rel=1e-3)
    assert nz.terms(Params.ideal(temp_c=27.0), 0)["ktc_nv2"] == pytest.approx(0.4895 * 300.15 / 378.15,
                                                                               rel=1e-3)


def test_band_power_known_densities():
    k, s = 3e-12, 4e-17
    assert nz.band_power(F, k / F, 1, 1e4) == pytest.approx(k * math.log(1e4), rel=1e-9)
    assert nz.band_power(F, np.full_like(F, s), 1e4, 1e9) == pytest.approx(s * (1e9 - 1e4), rel=1e-9)
    assert nz.band_power(F, k / F, 3e3, 1e9) == pytest.approx(k * math.log(1e9 / 3e3), rel=1e-9)
    with pytest.raises(ParamError):
        nz.band_power(F, k / F, 0.5, 1e4)


def test_folded_and_flicker_terms_from_a_known_density():
    p = Params.ideal()
    sw, fk, fc = 1e-16, 1e4, 50e6
    d = (F, sw * (1 + fk / F) / (1 + (F / fc) ** 2))
    p = p.replace(noise=(d, d), fc1_p2_hz=(fc, fc))
    t0, t1 = nz.terms(p, 0), nz.terms(p, 1)
    assert t0["gain"] == 2.25 and t1["gain"] == 4.0
    # white part: sw fc (atan(1e9 / fc) - atan(1e4 / fc)), 1/f part above 10 kHz small
    white = sw * fc * (math.atan(1e9 / fc) - math.atan(1e4 / fc))
    assert t0["folded_nv2"] == pytest.approx(1e9 * 2.25 * white / 128, rel=0.01)
    assert t1["folded_nv2"] == pytest.approx(t0["folded_nv2"] * 4 / 2.25, rel=1e-9)
    # closed form s_w (pi/2) f_c g / osr, within the tails' 3-4% of the table's integral
    assert t0["closed_nv2"] == pytest.approx(1e9 * sw * math.pi / 2 * fc * 2.25 / 128, rel=0.01)
    assert t0["closed_nv2"] == pytest.approx(t0["folded_nv2"], rel=0.05)
    # 1 Hz - 10 kHz: sw (1e4 + fk ln 1e4)
    assert t0["flicker_nv2"] == pytest.approx(1e9 * 2.25 * sw * (1e4 + fk * math.log(1e4)), rel=0.01)


def test_example_terms():
    # the example's figures sit where the project's runs put them
    p = load(EXAMPLE)
    t = nz.terms(p, 0)
    assert 0.12 < t["folded_nv2"] < 0.21
    assert t["flicker_nv2"] < 0.05
    # summing node 10 kHz - 1 GHz: 6.8-12e-9 V^2 (83-109 uV rms) gives 0.12-0.21 at gain 2.25
    assert 6.8 < t["sum_node_nv2"] < 12.0
    assert t["folded_nv2"] == pytest.approx(t["sum_node_nv2"] * 2.25 / 128, rel=1e-9)


def test_sequences_have_their_variances():
    p = load(EXAMPLE)
    n = 2 ** 18
    t = nz.terms(p, 0)
    k_in, k_v1 = nz.sequences(p, 0, n, nz.scales(("ktc",)), 3)
    assert np.var(k_in) == pytest.approx(t["ktc_var_v2"], rel=0.02)
    assert np.var(k_v1) == pytest.approx(t["ktc2_var_v2"], rel=0.02)
    w_in, w_v1 = nz.sequences(p, 0, n, nz.scales(("ota_white",)), 3)
    assert np.var(w_in) == pytest.approx(t["white_var_v2"], rel=0.02) and not np.any(w_v1)
    # each source from its own generator: together they are the sum
    both, _ = nz.sequences(p, 0, n, nz.scales(("ktc", "ota_white")), 3)
    assert np.allclose(both, k_in + w_in, rtol=0, atol=1e-15)
    # a factor on the variance
    w4, _ = nz.sequences(p, 0, n, {"ota_white": 4.0}, 3)
    assert np.allclose(w4, 2 * w_in)


def test_flicker_sequence_density():
    n = 2 ** 18
    rng = np.random.default_rng(2)
    s = 1e-15
    x = nz.flicker(rng, n, F, np.full_like(F, s), 2.25)
    assert np.var(x) == pytest.approx(2.25 * s * 1e4, rel=0.05)     # white up to 10 kHz
    spec = np.abs(np.fft.rfft(x)) ** 2
    fk = np.fft.rfftfreq(n, 1 / nz.FS_HZ)
    assert np.all(spec[fk > 1.0001e4] < 1e-20 * spec.max())           # nothing above
    # 1/f: the same power in each decade the record holds
    k = 1e-12
    dec = []
    for seed in range(6):
        x = nz.flicker(np.random.default_rng(seed), n, F, k / F, 1.0)
        sp = 2 * np.abs(np.fft.rfft(x)) ** 2 / n ** 2
        dec.append([sp[(fk > lo) & (fk <= 10 * lo)].sum() for lo in (100, 1000)])
    assert np.mean(dec, axis=0) == pytest.approx([k * math.log(10)] * 2, rel=0.1)


def test_noise_switches():
    p = load(EXAMPLE)
    u = 0.3 * np.sin(np.arange(4096) * 0.01)
    quiet = simulate(p, u, 0)
    assert np.array_equal(quiet.bits, simulate(p, u, 0, noise=(), seed=9).bits)
    runs = {k: simulate(p, u, 0, noise=(k,), seed=4).bits for k in nz.SOURCES}
    for k, b in runs.items():
        assert not np.array_equal(b, quiet.bits), k
    assert np.array_equal(runs["ktc"], simulate(p, u, 0, noise={"ktc": 1.0}, seed=4).bits)
    assert np.array_equal(quiet.bits, simulate(p, u, 0, noise={"ktc": 0.0}, seed=4).bits)


# --- the folded check, on a known source ----------------------------------------------------------

@pytest.mark.parametrize("folded", [0.15, 0.30])
def test_folded_check_reads_a_known_source(folded):
    p = flat(Params.ideal(), 0, folded)
    assert nz.terms(p, 0)["folded_nv2"] == pytest.approx(folded, rel=1e-6)
    chk = fg.folded_check(p, 0)
    assert chk["measured_nv2"] == pytest.approx(folded, rel=0.1)
    assert 0.9 < chk["ratio"] < 1.1


def test_folded_check_on_the_example():
    chk = fg.folded_check(load(EXAMPLE), 1)
    assert 0.8 < chk["ratio"] < 1.2


# --- the floor's move when kT/C doubles ---------------------------------------------------------

def test_floor_move_when_ktc_doubles():
    p = load(EXAMPLE)
    n, dbfs, seeds = 2 ** 18, -6.0, (21, 22)
    t = nz.terms(p, 0)
    k, o = t["ktc_nv2"], t["folded_nv2"] + t["flicker_nv2"]
    q = 1e9 * fg.sndr(p, 0, dbfs, noise=(), n=n)[2]
    floor = lambda sc: np.mean([1e9 * fg.sndr(p, 0, dbfs, noise=sc, seed=s, n=n)[2] for s in seeds])
    one = floor(nz.SOURCES)
    two = floor({"ktc": 2.0, "ota_white": 1.0, "ota_flicker": 1.0})
    assert one == pytest.approx(k + o + q, rel=0.1)
    move = 10 * math.log10(two / one)
    assert move == pytest.approx(10 * math.log10((2 * k + o + q) / (k + o + q)), abs=0.25)
    assert move > 1.0
