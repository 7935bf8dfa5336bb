"""Noise at the first integrator's input, per sample: kT/C, the first OTA's folded white noise and
its in-band flicker. The OTA's part is an estimate from .noise: ngspice's transient devices are
silent."""
import math

import numpy as np

from estam import measure as m
from model.params import ParamError, check_fsr

K_B = 1.380649e-23
FS_HZ = 2.56e6
OSR = 128
BAND_HZ = FS_HZ / (2 * OSR)       # 10 kHz
TOP_HZ = 1e9
WHITE_AT_HZ = 1e6                 # s_w for the closed form: above the flicker corner, below f_c
SOURCES = ("ktc", "ota_white", "ota_flicker")


def scales(noise):
    """{source: factor on its variance} from names or from such a dict."""
    if noise is None:
        return {}
    if isinstance(noise, str):
        noise = (noise,)
    out = dict(noise) if isinstance(noise, dict) else {k: 1.0 for k in noise}
    for k, v in out.items():
        if k not in SOURCES:
            raise ParamError(f"unknown noise source {k!r}: known are {', '.join(SOURCES)}")
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not (v >= 0 and math.isfinite(v)):
            raise ParamError(f"noise source {k}: factor {v!r} is not a number >= 0")
    return {k: float(v) for k, v in out.items() if v > 0}


def band_power(f, s, lo, hi):
    """Integral of the density s(f) from lo to hi, each segment a power law (exact for white
    and 1/f densities): the project's own measure, with the model's error."""
    try:
        return m.band_power(f, s, lo, hi)
    except m.MeasureError as e:
        raise ParamError(f"noise table: {e}") from e


def density_at(f, s, x):
    """s at the frequencies x, power law between table points; zero outside the table."""
    x = np.asarray(x, float)
    out = np.zeros_like(x)
    inside = (x >= f[0]) & (x <= f[-1])
    xi = x[inside]
    k = np.clip(np.searchsorted(f, xi, side="right") - 1, 0, f.size - 2)
    s0, s1, f0, f1 = s[k], s[k + 1], f[k], f[k + 1]
    pos = (s0 > 0) & (s1 > 0)
    val = s0 + (s1 - s0) * (xi - f0) / (f1 - f0)
    e = np.log(np.where(pos, s1, 1.0) / np.where(pos, s0, 1.0)) / np.log(f1 / f0)
    val = np.where(pos, s0 * (xi / f0) ** e, val)
    out[inside] = val
    return out


def input_gain(p, fsr):
    """((cs1 + cd1) / cs1)^2: the summing node's noise referred to the input."""
    cs1 = p.cs1(fsr)
    return ((cs1 + p.caps_pf["cd1"]) / cs1) ** 2


def ktc_var(p, cs_pf, cd_pf):
    """4 k T (cs + cd) / cs^2 per sample, V^2."""
    t = p.temp_c + 273.15
    return 4 * K_B * t * (cs_pf + cd_pf) * 1e-12 / (cs_pf * 1e-12) ** 2


def terms(p, fsr, osr=OSR):
    """The noise terms at the input, nV^2 in band (1e-9 V^2), and the per-sample variances."""
    fsr = check_fsr(fsr)
    f, s = p.noise[fsr]
    g = input_gain(p, fsr)
    cs1 = p.cs1(fsr)
    ktc = ktc_var(p, cs1, p.caps_pf["cd1"])
    sigma2 = band_power(f, s, BAND_HZ, TOP_HZ)
    sw = float(density_at(f, s, [WHITE_AT_HZ])[0])
    fc = p.fc1_p2_hz[fsr]
    return {
        "ktc_nv2": 1e9 * ktc / osr,
        "folded_nv2": 1e9 * g * sigma2 / osr,
        "flicker_nv2": 1e9 * g * band_power(f, s, f[0], BAND_HZ),
        "closed_nv2": 1e9 * sw * math.pi / 2 * fc * g / osr if math.isfinite(fc) else math.nan,
        "sum_node_nv2": 1e9 * sigma2,
        "s_w_v2_per_hz": sw,
        "gain": g,
        "ktc_var_v2": ktc,
        "ktc2_var_v2": ktc_var(p, p.caps_pf["cs2"], p.caps_pf["cd2"]),
        "white_var_v2": g * sigma2,
    }


def flicker(rng, n, f, s, gain, band=BAND_HZ, fs=FS_HZ):
    """n samples with the one-sided density gain * s(f) up to `band` (zero above and at DC),
    white noise shaped over the record in the frequency domain. The record holds nothing below
    its first bin, fs / n."""
    fk = np.fft.rfftfreq(n, 1.0 / fs)
    h = np.sqrt(gain * density_at(f, s, fk) * fs / 2)
    h[(fk > band) | (fk <= 0)] = 0.0
    return np.fft.irfft(np.fft.rfft(rng.standard_normal(n)) * h, n)


def sequences(p, fsr, n, sc, seed):
    """(at the input, at int2's input) in volts for n cycles; each source draws from its own
    generator, so switching one leaves the others' samples unchanged."""
    e_in = np.zeros(n)
    e_v1 = np.zeros(n)
    if not sc:
        return e_in, e_v1
    if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)) or seed < 0:
        raise ParamError(f"seed must be a whole number >= 0, got {seed!r}")
    t = terms(p, fsr)
    rng = [np.random.default_rng([int(seed), k]) for k in range(4)]
    if "ktc" in sc:
        e_in += math.sqrt(sc["ktc"] * t["ktc_var_v2"]) * rng[0].standard_normal(n)
        e_v1 += math.sqrt(sc["ktc"] * t["ktc2_var_v2"]) * rng[1].standard_normal(n)
    if "ota_white" in sc:
        e_in += math.sqrt(sc["ota_white"] * t["white_var_v2"]) * rng[2].standard_normal(n)
    if "ota_flicker" in sc:
        f, s = p.noise[fsr]
        e_in += flicker(rng[3], n, f, s, sc["ota_flicker"] * t["gain"])
    return e_in, e_v1
